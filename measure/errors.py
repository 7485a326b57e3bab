# Measurement errors


class MeasurementError(ValueError):
    """An input that cannot give a figure."""
