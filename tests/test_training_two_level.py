"""The settling time and the final codes of a training run under the two-level rules
(pilark.logic.training.TrainResult.settle_trace): each error sampler's word steps between THER's
word (outer windows) and the inner target's (inner windows) every window by design, and is read
as two codes, its largest and its smallest over the last PAIR_SPAN_US of records."""
import numpy as np
import pytest

from pilark.logic import regmap, training
from pilark.model import settle


def _ctrl(two_level, edge_mode=0):
    reg = regmap.register("CTRL")
    return (reg.reset & ~(1 << reg.field("two_level").lsb) & ~(1 << reg.field("edge_mode").lsb)
            | (two_level << reg.field("two_level").lsb) | (edge_mode << reg.field("edge_mode").lsb))


def _run(ctrl, err_late=None):
    """Records every 0.13 us (a first-pass window) over 100 us: every code constant from 5 us on
    but each error word, which alternates 44 (outer) and 12 (inner) from 2 us on; the taps
    settle at 30 us (tap0 from 3 to 5). err_late: (time, outer value) from which error word th3's
    outer value changes to another (a THER step late in the run)."""
    t = np.arange(0.0, 100.0, 0.13)
    names = list(training.CODE_NAMES)
    codes = np.zeros((t.size, len(names)), dtype=np.int64)
    codes[:, names.index("tap0")] = np.where(t < 30.0, 3, 5)
    for q in training.ERR_SAMPLERS:
        outer = np.full(t.size, 44)
        if err_late is not None and q == 3:
            outer = np.where(t < err_late[0], 44, err_late[1])
        alt = np.where(np.arange(t.size) % 2 == 0, outer, 12)
        codes[:, names.index(f"th{q}")] = np.where(t < 2.0, 0, alt)
    st = np.zeros((t.size, len(training.STATUS_NAMES)), dtype=np.int64)
    r = training.TrainResult(times_us=t, names=names, codes=codes,
                             status_names=list(training.STATUS_NAMES), status=st,
                             shares=np.zeros((t.size, 20)), words=100_000, wall_s=1.0,
                             regs={} if ctrl is None else {"CTRL": ctrl})
    r._finish()
    return r


def test_two_level_error_words_read_as_their_two_targets():
    r = _run(_ctrl(1))
    assert r.two_level()
    t, c, n = r.settle_trace()
    assert n[-4:] == [f"th{q}_inner" for q in training.ERR_SAMPLERS]
    assert c.shape == (t.size, len(training.CODE_NAMES) + 4)
    # the outer word's column holds 44 once two records of a pair are in the span, the inner 12
    assert c[-1, n.index("th3")] == 44 and c[-1, n.index("th3_inner")] == 12
    assert r.final["th3"] == 44 and r.final["th8"] == 44          # THER's word, not the last record's
    assert settle.settle_us(t, c) == pytest.approx(30.03, abs=0.2)   # the tap, not the alternation


def test_other_rules_keep_every_record_as_it_is():
    for ctrl in (_ctrl(0), _ctrl(1, edge_mode=1), None):
        r = _run(ctrl)
        assert not r.two_level()
        t, c, n = r.settle_trace()
        assert n == list(training.CODE_NAMES) and np.array_equal(c, r.codes)
        # the alternation 44 / 12 is then a code that never settles
        with pytest.raises(settle.NotSettledError):
            settle.settle_us(t, c)


def test_a_late_step_of_the_outer_target_is_still_seen():
    # THER's word moves from 44 to 47 at 95 us: the outer column follows and the run did not
    # settle within its last tenth (a step of one code, 44 to 45, would be within one LSB)
    r = _run(_ctrl(1), err_late=(95.0, 47))
    t, c, n = r.settle_trace()
    with pytest.raises(settle.NotSettledError):
        settle.settle_us(t, c)
    r = _run(_ctrl(1), err_late=(60.0, 47))
    t, c, n = r.settle_trace()
    assert settle.settle_us(t, c) == pytest.approx(60.0, abs=0.2)
