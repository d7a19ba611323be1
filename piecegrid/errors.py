"""One exception type, so the command line can print any failure as one line."""


class PiecegridError(Exception):
    """A failure the user can act on: bad input, missing kit or tool, a run that failed."""


class MeasurementError(PiecegridError):
    """A simulation that ran but could not be measured, or did not converge.

    Always names cell, arc, side vector and point: a missing value is never defaulted.
    """
