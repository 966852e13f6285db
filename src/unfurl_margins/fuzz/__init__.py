"""Reader fuzz"""


class FuzzError(RuntimeError):
    """A fuzz run that can't start, or whose readers can't be judged."""
