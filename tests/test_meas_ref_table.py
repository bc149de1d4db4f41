"""meas.ref_table: int1 settling against the reference source, from a refsweep log."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import MeasError  # noqa: E402
from meas.ref_table import parse  # noqa: E402

ASKED = [5.0, 10.0, 20.0, 50.0]
SETTLE = {5.0: 28.098, 10.0: 31.5, 20.0: 38.25, 50.0: 51.75}


def line(rref, read=None, settle=None, corner="ss_hot"):
    read = rref if read is None else read
    settle = SETTLE[rref] if settle is None else settle
    return (f"int1_settle {corner} lp=0.0 rref={rref:g}: ref_p_ohm={read:g}, ref_n_ohm={read:g}, "
            f"settle_ns={settle}, settle_ns_1=20.1, sampler_pct=0.0235")


def log(lines):
    return "\n".join(["signoff sim ...", *lines, "row int1_settle, missed: 51.75 ns", ""])


def test_every_resistance_in_asked_order():
    table = parse(log(line(r) for r in reversed(ASKED)), ASKED)
    assert list(table) == ASKED
    assert table[5.0] == ("ss_hot", pytest.approx(28.098))
    assert table[50.0][1] == pytest.approx(51.75)


def test_parameter_that_never_reached_the_deck():
    lines = [line(r) for r in ASKED[:-1]] + [line(50.0, read=5.0, settle=28.098)]
    with pytest.raises(MeasError, match="did not reach the deck"):
        parse(log(lines), ASKED)


def test_one_pin_at_another_resistance():
    text = log(line(r) for r in ASKED).replace("ref_n_ohm=20,", "ref_n_ohm=5,")
    with pytest.raises(MeasError, match="ref_n_ohm=5"):
        parse(text, ASKED)


def test_missing_repeated_or_unasked_run():
    with pytest.raises(MeasError, match="no run at rref=20"):
        parse(log(line(r) for r in ASKED if r != 20.0), ASKED)
    with pytest.raises(MeasError, match="twice"):
        parse(log([line(r) for r in ASKED] + [line(10.0)]), ASKED)
    with pytest.raises(MeasError, match="not asked"):
        parse(log(line(r) for r in ASKED), ASKED[:-1])


def test_garbled_or_short_line():
    with pytest.raises(MeasError, match="no settle_ns"):
        parse(log(line(r) for r in ASKED).replace("settle_ns=51.75, ", ""), ASKED)
    with pytest.raises(MeasError, match="not a number"):
        parse(log(line(r) for r in ASKED).replace("settle_ns=38.25", "settle_ns=oops"), ASKED)
    with pytest.raises(MeasError, match="without rref"):
        parse(log([line(r) for r in ASKED] + [line(5.0).replace(" rref=5", "")]), ASKED)
