# ============================================================================
#  __init__.py             Lasquad measurement package
# ============================================================================

class MeasurementError(Exception):
    """Raised when an input is missing, truncated or cannot be reduced."""


BAND_START_HZ  = 11.7e9
BAND_STOP_HZ   = 12.7e9
BAND_POINTS    = 21
CENTRE_HZ      = 12.2e9
LSB_DEG        = 22.5
STATES         = 16
