class MeasureError(Exception):
    """A measurement that could not be made from its input."""
