"""Report error"""


class ReportError(RuntimeError):
    """A report whose results are missing or garbled."""
