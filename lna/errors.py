class MeasurementError(ValueError):
    """A measurement input that is missing, garbled or out of range.

    The message names the file and line, or the field, that is at fault.
    """
