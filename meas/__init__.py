# ----------------------------------------------------------------------------------------------
# __init__.py  measurements behind the bench post scripts
# ----------------------------------------------------------------------------------------------
"""Measurements behind the sdm benches' post scripts.

Every module raises MeasError, with a message that names the input at fault, when its input is
missing, garbled or gives no answer; the post scripts turn it into a line on stderr and a non-zero
exit status.
"""


class MeasError(Exception):
    """A measurement could not be made: bad, missing or insufficient input."""
