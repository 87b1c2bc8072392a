"""Measurement errors"""


class MeasureError(ValueError):
    """A waveform or a result that cannot be measured."""
