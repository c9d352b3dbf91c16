"""Tests of the datasheet's readers and tables (pilark.docs.datasheet), on tests/cases/datasheet/."""
import shutil
import tomllib
from pathlib import Path

import pytest

from pilark.docs import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"


def _limits():
    return tomllib.loads((CASES / "limits.toml").read_text())


def test_values_and_printed_figures_read_back():
    v = datasheet.read_values(CASES / "spec" / "values.csv")
    assert v[("eye_height", "ss")] == (30.5, "mV", "schematic")
    assert v[("prbs", "ss")][0] == 2.0
    p = datasheet.read_printed(CASES / "spec" / "lane" / "tt" / "command.log")
    assert p["eye_height_mv"] == 41.25 and p["symbol_errors"] == 0
    assert "lane" not in p


def test_garbled_or_missing_inputs_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\nprbs,tt,zero,symbols,schematic\n")
    with pytest.raises(ValueError):
        datasheet.read_values(bad)
    bad.write_text("row,value\nprbs,0\n")
    with pytest.raises(ValueError):
        datasheet.read_values(bad)
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(tmp_path / "none.csv")
    log = tmp_path / "command.log"
    log.write_text("eye_height_mv = abc\n")
    with pytest.raises(ValueError):
        datasheet.read_printed(log)
    log.write_text("only a log line\n")
    with pytest.raises(ValueError):
        datasheet.read_printed(log)
    with pytest.raises(FileNotFoundError):
        datasheet.read_printed(tmp_path / "none.log")


def test_doubled_table_reads_and_rejects_a_broken_line(tmp_path):
    d = datasheet.read_doubled(CASES / "wire2x.md")
    assert d[("eye_height", "ss")] == ("27.1", "-11.1 %", "met")
    assert d[("prbs", "ss")][2] == "MISSED"
    broken = tmp_path / "w.md"
    text = (CASES / "wire2x.md").read_text().replace("| 27.1 | -11.1 % |", "| 27.1 |")
    broken.write_text(text)
    with pytest.raises(ValueError):
        datasheet.read_doubled(broken)
    broken.write_text("# no table\n")
    with pytest.raises(ValueError):
        datasheet.read_doubled(broken)


def test_source_comes_from_the_about_text():
    assert datasheet.source_of({"about": "Eye (transistors, lane run)"}) == "transistors, lane run"
    assert datasheet.source_of({"figure": "flow.route_violations", "about": "Violations"}) == \
        datasheet.BENCH_SOURCE["flow"]
    with pytest.raises(ValueError):
        datasheet.source_of({"name": "x", "figure": "nobench.x", "about": "no source"})


def test_rows_table_marks_misses_and_printed_figures():
    run = datasheet.Run(CASES / "spec")
    d = datasheet.read_doubled(CASES / "wire2x.md")
    lines = datasheet.rows_table(_limits(), run, d, ["tt", "ss"], {"logic"})
    eye = next(ln for ln in lines if ln.startswith("| eye_height "))
    # judged at ss only: tt is the bench's printed figure in parentheses; ss is met
    assert "| (41.25) | 30.5 |" in eye and eye.endswith("| met |") and "27.1" in eye
    prbs = next(ln for ln in lines if ln.startswith("| prbs "))
    # 0 at tt met, 2 at ss missed: bold and named, whichever corner is worse
    assert "| 0 | **2** |" in prbs and "ss MISSED" in prbs and "tt MISSED" not in prbs
    logic = next(ln for ln in lines if ln.startswith("| logic_bench "))
    assert "0 (no corner)" in logic and "no wires" in logic


def test_energy_table_needs_the_parts_to_add_up(tmp_path):
    run = datasheet.Run(CASES / "spec")
    saved = datasheet.ENERGY_BLOCKS
    try:
        datasheet.ENERGY_BLOCKS = [("deser4", 20, "energy_deser4_pj_per_bit")]
        lines = datasheet.energy_table(run, ["tt"])
        assert "0.5000 + 0.1000 + 0.0100 = 0.6100" in lines[-1]
        assert "(3.20)" in lines[2]         # 0.1 pJ/bit at 32 Gb/s is 3.2 mW
        # at ss the row's energy (0.7) is not lane (0.4) plus deser4 (0.1) plus dco (0.02): refused
        with pytest.raises(ValueError):
            datasheet.energy_table(run, ["tt", "ss"])
    finally:
        datasheet.ENERGY_BLOCKS = saved


def test_a_figure_a_bench_did_not_print_fails(tmp_path):
    run = datasheet.Run(CASES / "spec")
    with pytest.raises(KeyError):
        run.figure("lane", "no_such_figure", "tt")
    with pytest.raises(FileNotFoundError):        # no model run at ff in the case
        run.figure("model", "noise_rms_mv", "ff")
    with pytest.raises(KeyError):                 # the model run at tt printed no noise figure
        run.figure("model", "noise_rms_mv", "tt")
    assert run.figure("tx", "swing_mvppd", "tt") == pytest.approx(600.0)


def test_open_failures_lists_only_open_entries(tmp_path):
    f = tmp_path / "failures.md"
    f.write_text("# notes\n## A (open)\ntext\n## B (mended)\n## C\n## (open) D\n"
                 "## (open: a part) E (mended)\n## F, reopened later\n")
    assert datasheet.open_failures(f) == ["A", "D", "(open: a part) E (mended)"]
    g = tmp_path / "none.md"
    with pytest.raises(FileNotFoundError):
        datasheet.open_failures(g)


def test_project_rows_follow_the_locked_ones():
    limits = {"corner": [], "spec": [{"name": "a"}, {"name": "b"}]}
    cfg = {"spec": [{"name": "c"}]}
    got = datasheet.with_project_rows(limits, cfg)
    assert [r["name"] for r in got["spec"]] == ["a", "b", "c"]
    assert [r["name"] for r in limits["spec"]] == ["a", "b"]          # the input is not changed
    assert [r["name"] for r in datasheet.with_project_rows(limits, {})["spec"]] == ["a", "b"]


def test_project_row_with_a_locked_name_fails():
    with pytest.raises(ValueError):
        datasheet.with_project_rows({"spec": [{"name": "deser"}]}, {"spec": [{"name": "deser"}]})


def test_rules_table_puts_both_rules_side_by_side_and_checks_the_difference():
    run = datasheet.Run(CASES / "spec")
    lines = datasheet.rules_table(run, ["tt"])
    nominal = [ln for ln in lines if ln.startswith("| nominal |")]
    assert "| nominal | data-instant | 3.00 mV (lock -0.0100 UI) |" in nominal
    assert "| nominal | edge | 5.50 mV (lock -0.0050 UI) |" in nominal
    # the edge rules larger: plain; smaller: bold
    assert "| nominal | edge less data-instant | +2.50 mV |" in lines
    assert "| 14 dB | edge less data-instant | **-2.00 mV** |" in lines
    assert any("edge rules (CTRL.edge_mode = 1" in ln and "1 of 2 in this run" in ln for ln in lines)
    # at ss the printed difference on 14 dB (-1.0) is not edge less data (-4 - -5 = +1): refused
    with pytest.raises(ValueError):
        datasheet.rules_table(run, ["tt", "ss"])
    with pytest.raises(FileNotFoundError):        # a corner the bench did not run
        datasheet.rules_table(run, ["ff"])


def test_rules_table_states_the_deviation_under_the_data_instant_default(tmp_path):
    shutil.copytree(CASES / "spec", tmp_path / "spec")
    log = tmp_path / "spec" / "model" / "tt" / "command.log"
    text = log.read_text()
    assert "rules_default_edge_mode = 1\n" in text
    log.write_text(text.replace("rules_default_edge_mode = 1\n", "rules_default_edge_mode = 0\n"))
    lines = datasheet.rules_table(datasheet.Run(tmp_path / "spec"), ["tt"])
    note = [ln for ln in lines if "CTRL.edge_mode = 0, the reset" in ln]
    assert len(note) == 1 and "a deviation from the specification's technique" in note[0]
    assert "1 of 2 in this run" in note[0]
    # under the edge rules' default no deviation is stated
    lines = datasheet.rules_table(datasheet.Run(CASES / "spec"), ["tt"])
    assert not any("deviation" in ln for ln in lines)


def _two_level_case(tmp_path, two14=-7.0, two14_1e6=1.0, data14_1e6=-2.0):
    """The stored case with the two-level rules as the reset (rules_default_edge_mode 2) and
    their figures: nominal +4 mV at 1e-12 and +6 mV at 1e-6 over the data-instant rules; 14 dB
    as given."""
    shutil.copytree(CASES / "spec", tmp_path / "spec")
    log = tmp_path / "spec" / "model" / "tt" / "command.log"
    text = log.read_text().replace("rules_default_edge_mode = 1\n", "rules_default_edge_mode = 2\n")
    text += ("rules_nominal_two_eye_1e12_off8_mv = 7.0\nrules_nominal_two_cdr_phase_ui = -0.0070\n"
             "rules_nominal_two_minus_data_mv = 4.0\nrules_nominal_two_eye_1e6_off8_mv = 16.0\n"
             "rules_nominal_data_eye_1e6_off8_mv = 10.0\nrules_nominal_two_minus_data_1e6_mv = 6.0\n"
             "rules_14db_two_eye_1e12_off8_mv = %.1f\nrules_14db_two_cdr_phase_ui = 0.0350\n"
             "rules_14db_two_minus_data_mv = %.1f\nrules_14db_two_eye_1e6_off8_mv = %.1f\n"
             "rules_14db_data_eye_1e6_off8_mv = %.1f\nrules_14db_two_minus_data_1e6_mv = %.1f\n"
             % (two14, two14 + 10.0, two14_1e6, data14_1e6, two14_1e6 - data14_1e6))
    log.write_text(text)
    return datasheet.Run(tmp_path / "spec")


def test_rules_table_under_the_two_level_default_states_the_deviation(tmp_path):
    lines = datasheet.rules_table(_two_level_case(tmp_path / "a"), ["tt"])
    assert "| nominal | two-level (the reset) | 7.00 mV (lock -0.0070 UI) |" in lines
    assert "| nominal | two-level less data-instant, at 1e-12 / 1e-6 | +4.00 / +6.00 mV |" in lines
    assert "| 14 dB | two-level less data-instant, at 1e-12 / 1e-6 | +3.00 / +3.00 mV |" in lines
    note = [ln for ln in lines if "CTRL.two_level = 1" in ln]
    assert len(note) == 1 and "a deviation from the specification's technique" in note[0]
    assert "wider than the data-instant rules' in every case" in note[0]
    # the two-level rules smaller on 14 dB at 1e-6 (1.0 against 2.0): bold, counted
    lines = datasheet.rules_table(_two_level_case(tmp_path / "b", two14_1e6=1.0,
                                                  data14_1e6=2.0), ["tt"])
    assert "| 14 dB | two-level less data-instant, at 1e-12 / 1e-6 | **+3.00 / -1.00 mV** |" in lines
    assert any("1 of 2 in this run" in ln for ln in lines)


def test_rules_table_two_level_refuses_a_missing_or_inconsistent_figure(tmp_path):
    run = _two_level_case(tmp_path / "a")
    log = tmp_path / "a" / "spec" / "model" / "tt" / "command.log"
    text = log.read_text()
    log.write_text(text.replace("rules_14db_two_minus_data_mv = 3.0\n",
                                "rules_14db_two_minus_data_mv = -3.0\n"))
    with pytest.raises(ValueError):
        datasheet.rules_table(datasheet.Run(tmp_path / "a" / "spec"), ["tt"])
    log.write_text(text.replace("rules_nominal_two_eye_1e6_off8_mv = 16.0\n", ""))
    with pytest.raises(KeyError):
        datasheet.rules_table(datasheet.Run(tmp_path / "a" / "spec"), ["tt"])
    assert run is not None


def test_rules_table_under_the_data_instant_default_adds_the_two_level_rows(tmp_path):
    run = _two_level_case(tmp_path / "a")
    log = tmp_path / "a" / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("rules_default_edge_mode = 2\n",
                                           "rules_default_edge_mode = 0\n"))
    lines = datasheet.rules_table(datasheet.Run(tmp_path / "a" / "spec"), ["tt"])
    assert "| nominal | two-level (selectable) | 7.00 mV (lock -0.0070 UI) |" in lines
    note = [ln for ln in lines if "CTRL.edge_mode = 0, the reset" in ln]
    assert len(note) == 1 and "in 0 of 2 cases in this run" in note[0]
    # a run without the two-level rules' figures says so
    lines = datasheet.rules_table(datasheet.Run(CASES / "spec"), ["tt"])
    assert any("no figures of the two-level rules" in ln for ln in lines)
    assert run is not None


def test_settle_row_names_its_clock_and_the_bench_phases_figure_beside_it(tmp_path):
    run = datasheet.Run(CASES / "spec")
    text = " ".join(datasheet.settle_on_bench_phases(run))
    # the nominal case's figure (12.5 us), not the 14 dB case's (25.0) printed beside it
    assert "nominal case settled in 12.5 us" in text and "25" not in text
    assert "CDR_CTRL.en is written 0" in text and "model's oscillator" in text
    settle = {"name": "settle", "figure": "model.settle_us", "max": 250, "unit": "us",
              "about": "Time until every code has settled (the logic on the model)"}
    other = dict(settle, name="prbs_settle")
    lines = datasheet.rows_table({"spec": [settle, other]}, run, {}, ["tt"], set())
    assert lines[2].startswith("| settle |") and \
        "| the logic on the model; the clock recovery closed around the model's oscillator |" in lines[2]
    assert "| the logic on the model |" in lines[3]        # only the settle row says so
    # a logic run that printed no such figure, or no logic run, stops the document
    shutil.copytree(CASES / "spec", tmp_path / "spec")
    log = tmp_path / "spec" / "logic" / "nominal" / "command.log"
    log.write_text("failures = 0\nsettle_us_loss14 = 25.0\n")
    with pytest.raises(KeyError):
        datasheet.settle_on_bench_phases(datasheet.Run(tmp_path / "spec"))
    shutil.rmtree(tmp_path / "spec" / "logic")
    with pytest.raises(FileNotFoundError):
        datasheet.settle_on_bench_phases(datasheet.Run(tmp_path / "spec"))
