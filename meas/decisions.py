# ----------------------------------------------------------------------------------------------
# decisions.py  quantizer decisions against the sign of int2
# ----------------------------------------------------------------------------------------------
"""Quantizer decisions against the sign of int2's output at the moment of decision.

The quantizer evaluates at each rise of P1 on int2's held output x2 and BIT holds the result
until the next evaluation. A decision is wrong when BIT (+1/-1, sampled after the evaluation)
disagrees with the sign of x2 just before P1 rises. Decisions while RST holds the integrators, and
those on |x2| at or below a small band, are not judged: there the sign is not a defined answer.
"""
import numpy as np

from meas import MeasError
from meas.wavefile import crossings, sample

LEAD = 0.2e-9      # x2 is read this long before P1 rises
BAND = 2e-3        # |x2| at or below 2 mV is not judged


def wrong_decisions(t, p1, rst, x2, bit_times, bits, vdd, band=BAND):
    """(wrong, judged): the count of wrong decisions and of decisions judged.

    bit_times are the instants at which the +1/-1 bits were sampled; each must follow its own
    rise of P1, after the previous bit's instant.
    """
    bit_times = np.asarray(bit_times, float)
    bits = np.asarray(bits, float)
    if bit_times.size == 0 or bit_times.size != bits.size:
        raise MeasError(f"{bit_times.size} bit instants for {bits.size} bits")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise MeasError("bits must be +1/-1")
    rises = crossings(t, p1, vdd / 2, "rise")
    k = np.searchsorted(rises, bit_times) - 1
    if np.any(k < 0):
        raise MeasError("a bit is sampled before any rise of P1")
    evals = rises[k]
    earlier = np.concatenate(([-np.inf], bit_times[:-1]))
    if np.any(evals <= earlier):
        n = int(np.flatnonzero(evals <= earlier)[0])
        raise MeasError(f"no rise of P1 between bit {n - 1} and bit {n}")
    if np.any(evals - LEAD < t[0]):
        raise MeasError("a rise of P1 lies at the very start of the record")
    x = sample(t, x2, evals - LEAD)
    judged = (sample(t, rst, evals) < vdd / 2) & (np.abs(x) > band)
    wrong = judged & (np.sign(x) != bits)
    return int(np.sum(wrong)), int(np.sum(judged))
