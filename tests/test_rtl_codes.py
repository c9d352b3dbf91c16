"""The data-threshold ROM of rtl/pilark_codes.sv: T(c) is the threshold code nearest two thirds of
code c's threshold in volts, over the stated threshold DAC (pilark.stated.vth_table)."""
import re

import numpy as np
import pytest

from pilark import stated
from pilark.reset_bench import RTL

ENTRY = re.compile(r"6'd(\d+): r = 6'd(\d+);")


def rom_of(text):
    """{c: T(c)} from the two_thirds function of pilark_codes.sv; raises unless all 64 once."""
    a = text.find("function automatic logic [CodeW-1:0] two_thirds")
    b = text.find("endfunction", a)
    if a < 0 or b < 0:
        raise ValueError("no two_thirds function")
    pairs = [(int(c), int(t)) for c, t in ENTRY.findall(text[a:b])]
    rom = dict(pairs)
    if len(pairs) != 64 or sorted(rom) != list(range(64)):
        raise ValueError(f"ROM has {len(pairs)} entries, not 0..63 once each")
    return rom


def expected_rom():
    v = stated.vth_table()[63:]            # codes 0..63 (the table is -63..63)
    return {c: int(np.argmin(np.abs(v - 2.0 / 3.0 * v[c]))) for c in range(64)}


def test_rom_is_two_thirds_in_volts():
    rom = rom_of((RTL / "pilark_codes.sv").read_text())
    assert rom == expected_rom()
    v = stated.vth_table()[63:]
    # known answers: THER 60 (106.7 mV) -> 26 (71 mV), not round(2/3 60) = 40 (95.8 mV)
    assert rom[60] == 26 and rom[0] == 0 and rom[3] == 2
    for c in range(1, 64):
        assert abs(v[rom[c]] - 2 / 3 * v[c]) <= 0.5 * (v[min(rom[c] + 1, 63)] - v[rom[c] - 1]) + 1e-12


def test_rom_reader_rejects_a_garbled_rom():
    text = (RTL / "pilark_codes.sv").read_text()
    with pytest.raises(ValueError):
        rom_of(text.replace("6'd60: r = 6'd26;", ""))
    with pytest.raises(ValueError):
        rom_of("module x; endmodule")
    # a code-domain two thirds (the rule replaced) differs from the ROM
    assert {c: int(round(2 * c / 3)) for c in range(64)} != expected_rom()
