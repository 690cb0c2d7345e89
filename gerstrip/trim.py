"""Threshold trim procedure"""

import numpy as np

CODES = 16
TARGET_FC = 1.30

# A fitted slope under a quarter of the designed trim step is a DAC that does not trim. The floor is
# physical so that rounding in the fit (a flat line can fit to +1e-19) never passes as a rising one.
DESIGNED_STEP_FC = 0.067
MIN_SLOPE_FC = DESIGNED_STEP_FC / 4


class TrimError(ValueError):
    pass


def fit_threshold_line(codes, thresholds_fc):
    """Straight line threshold = offset + slope * code through the measured edges."""
    codes = np.asarray(codes, dtype=float)
    thresholds = np.asarray(thresholds_fc, dtype=float)
    if codes.size < 2 or codes.shape != thresholds.shape or np.ptp(codes) == 0:
        raise TrimError("need thresholds at two or more different codes")
    if not np.all(np.isfinite(thresholds)):
        raise TrimError("a threshold is not finite")
    slope, offset = np.polyfit(codes, thresholds, 1)
    if slope < MIN_SLOPE_FC:
        raise TrimError(f"threshold does not rise with the code (slope {slope:.4g} fC per code, "
                        f"floor {MIN_SLOPE_FC:.4g})")
    return offset, slope


def ideal_code(codes, thresholds_fc, target_fc=TARGET_FC):
    """Code, not rounded or clipped, at which the threshold would equal the target."""
    offset, slope = fit_threshold_line(codes, thresholds_fc)
    return (target_fc - offset) / slope


def choose_code(codes, thresholds_fc, target_fc=TARGET_FC):
    """Nearest code inside the DAC's range."""
    code = ideal_code(codes, thresholds_fc, target_fc)
    return int(np.clip(np.rint(code), 0, CODES - 1))
