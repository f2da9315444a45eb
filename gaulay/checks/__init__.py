class CheckError(RuntimeError):
    """A check that could not reach a figure."""
