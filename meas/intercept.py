"""Third-order intercept from two-tone runs at several input levels."""

from .waves import MeasureError

# IM3 must rise 3 dB per dB and the tones 1 dB per dB, or a pair of levels is not in the cubic region
IM3_SLOPE = (2.5, 3.5)
TONE_SLOPE = (0.8, 1.2)


def iip3_dbm(levels):
    """IIP3 in dBm and the IM3 slope used, from [(input dBm per tone, output tone dBm, output IM3 dBm), ...].

    Each pair of neighbouring levels is checked for the cubic slopes. Of the pairs that pass, the one
    whose IM3 slope is nearest 3 is used, and the intercept is P_in + (P_tone - P_im3) / 2 at its lower
    level. A low level can sit on the simulator's floor and a high one can compress, so two levels or
    more are needed and at least one pair must pass.

    Where the third-order terms cancel, IM3 rises faster than 3 dB per dB, and no pair passes. The
    cubic asymptote then lies above each level's own extrapolation, and a level on the floor reads
    too much IM3 and so extrapolates lower still. With one such steep pair or more among the pairs
    whose tones are uncompressed, the lowest extrapolation over their levels is returned as a lower
    bound, with the steepest slope seen. Without a steep pair the fit fails.
    """
    if len(levels) < 2:
        raise MeasureError("the intercept needs two input levels or more")
    ordered = sorted(levels)
    passed, uncompressed, seen = [], [], []
    for (low_in, low_tone, low_im3), (high_in, high_tone, high_im3) in zip(ordered, ordered[1:]):
        step = high_in - low_in
        if step < 1:
            raise MeasureError(f"input levels {low_in} and {high_in} dBm are too close for a slope")
        im3_slope, tone_slope = (high_im3 - low_im3) / step, (high_tone - low_tone) / step
        seen.append(f"{low_in:g} to {high_in:g} dBm: IM3 {im3_slope:.2f}, tones {tone_slope:.2f} dB/dB")
        if not TONE_SLOPE[0] <= tone_slope <= TONE_SLOPE[1]:
            continue
        if IM3_SLOPE[0] <= im3_slope <= IM3_SLOPE[1]:
            passed.append((abs(im3_slope - 3), low_in + (low_tone - low_im3) / 2, im3_slope))
        uncompressed.append((im3_slope, [low_in + (low_tone - low_im3) / 2, high_in + (high_tone - high_im3) / 2]))
    if passed:
        _, intercept, slope = min(passed)
        return intercept, slope
    if any(slope > IM3_SLOPE[1] for slope, _ in uncompressed):
        return min(min(bounds) for _, bounds in uncompressed), max(slope for slope, _ in uncompressed)
    raise MeasureError("no pair of levels is in the cubic region (" + "; ".join(seen) + ")")
