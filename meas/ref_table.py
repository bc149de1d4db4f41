# ----------------------------------------------------------------------------------------------
# ref_table.py  int1 settling against the reference source
# ----------------------------------------------------------------------------------------------
"""The settling time of int1 against the reference source resistance, from a refsweep log.

Reads lines `int1_settle CORNER lp=0.0 rref=R: ref_p_ohm=.., ref_n_ohm=.., settle_ns=.., ...`.
Every resistance asked for must be there exactly once, and each run must have simulated it: the
deck reads both resistors back (ref_p_ohm, ref_n_ohm), so a parameter that never reached the
deck fails here instead of printing the default's figure again.
Run: python3 meas/ref_table.py LOG 5,10,20,50
"""
import math
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasError, postenv

LINE = re.compile(r"^int1_settle (\S+) (.*?): (.*)$")
RREF = re.compile(r"(?:^| )rref=(\S+)")
READ_BACK = ("ref_p_ohm", "ref_n_ohm")
TOLERANCE = 1e-6


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasError(f"{what} is {value}")
    return value


def parse(text, asked):
    """{rref: (corner, settle_ns)} for every resistance in `asked`, each checked against the
    resistors that its run simulated."""
    if not asked:
        raise MeasError("no source resistance asked for")
    table = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        corner, where, rest = match.groups()
        found = RREF.search(where)
        if not found:
            raise MeasError(f"a run without rref: {line.strip()!r}; the sweep sets it on each run")
        rref = _number(found.group(1), "rref")
        figures = {}
        for item in rest.split(","):
            name, equals, value = item.partition("=")
            if not equals:
                raise MeasError(f"unreadable int1_settle line: {line.strip()!r}")
            figures[name.strip()] = _number(value.strip(), name.strip())
        for name in READ_BACK + ("settle_ns",):
            if name not in figures:
                raise MeasError(f"the run at rref={rref:g} printed no {name}")
        for name in READ_BACK:
            if not math.isclose(figures[name], rref, rel_tol=TOLERANCE):
                raise MeasError(f"the run at rref={rref:g} simulated {name}={figures[name]:g}: "
                                "the parameter did not reach the deck")
        if rref in table:
            raise MeasError(f"rref={rref:g} appears twice")
        table[rref] = (corner, figures["settle_ns"])
    missing = [r for r in asked if r not in table]
    if missing:
        raise MeasError(f"no run at rref={', '.join(f'{r:g}' for r in missing)}")
    extra = [r for r in table if r not in asked]
    if extra:
        raise MeasError(f"runs at rref={', '.join(f'{r:g}' for r in extra)} were not asked for")
    corners = {corner for corner, _ in table.values()}
    if len(corners) != 1:
        raise MeasError(f"runs at several corners: {sorted(corners)}")
    return {r: table[r] for r in asked}


def main():
    if len(sys.argv) != 3:
        raise MeasError("usage: ref_table.py LOG R1,R2,...")
    path = Path(sys.argv[1])
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    asked = [_number(r, "source resistance") for r in sys.argv[2].split(",")]
    table = parse(path.read_text(), asked)
    corner = next(iter(table.values()))[0]
    print(f"int1_settle, extracted integ1, {corner}, 1 nF at each reference pin")
    print("source (Ohm)  settle_ns")
    for rref, (_, settle) in table.items():
        print(f"{rref:12g}  {settle:9.2f}")


if __name__ == "__main__":
    postenv.run(main)
