"""Measurement errors"""


class MeasureError(ValueError):
    """A waveform or a result that cannot be measured."""


class TooFewCycles(MeasureError):
    """A window that holds fewer whole limit cycles than asked for."""
