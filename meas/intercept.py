"""Third-order intercept from two-tone runs at two input levels."""

from .waves import MeasureError

# IM3 must rise 3 dB per dB and the tones 1 dB per dB, or the levels are not in the cubic region
IM3_SLOPE = (2.5, 3.5)
TONE_SLOPE = (0.8, 1.2)


def iip3_dbm(levels):
    """IIP3 in dBm from [(input dBm per tone, output tone dBm, output IM3 dBm), ...] at two levels or more.

    Each level gives P_in + (P_tone - P_im3) / 2. The slopes between the lowest and highest level are
    checked first, and the result is the value at the lowest level.
    """
    if len(levels) < 2:
        raise MeasureError("the intercept needs two input levels")
    ordered = sorted(levels)
    (low_in, low_tone, low_im3), (high_in, high_tone, high_im3) = ordered[0], ordered[-1]
    step = high_in - low_in
    if step < 1:
        raise MeasureError(f"input levels {low_in} and {high_in} dBm are too close for a slope")
    im3_slope, tone_slope = (high_im3 - low_im3) / step, (high_tone - low_tone) / step
    if not IM3_SLOPE[0] <= im3_slope <= IM3_SLOPE[1]:
        raise MeasureError(f"IM3 rises {im3_slope:.2f} dB/dB, not about 3: the levels are outside the cubic region "
                           "or the IM3 products are lost in simulator noise")
    if not TONE_SLOPE[0] <= tone_slope <= TONE_SLOPE[1]:
        raise MeasureError(f"the tones rise {tone_slope:.2f} dB/dB, not about 1: the mixer compresses")
    return low_in + (low_tone - low_im3) / 2, im3_slope
