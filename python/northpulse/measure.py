"""Bitstream and charge-balance measurements."""

import numpy as np

TRIM_MID = 16
TRIM_STEP = 0.0025
TRIM_CODES = 32


class MeasurementError(ValueError):
    """An input that no figure can be taken from."""


def sinc2_weights(kept):
    """Triangular weights of one sinc2 output, both boxcars kept/2 long."""
    if kept < 4 or kept % 2:
        raise MeasurementError(f"sinc2 needs an even record of 4 or more samples, got {kept}")
    half = kept // 2
    weights = np.convolve(np.ones(half), np.ones(half))
    return weights / weights.sum()


def bits_to_levels(bits):
    """Map a 0/1 bitstream to the modulator's -1/+1 levels."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasurementError("the bitstream is empty or not one-dimensional")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("the bitstream holds values other than 0 and 1")
    return 2.0 * bits - 1.0


def sinc2_mean(bits, discard, kept):
    """One sinc2 output over the kept samples, in units of full scale.

    The output is taken at the last kept sample, so its weights cover the
    kept samples but the first.
    """
    levels = bits_to_levels(bits)
    if discard < 0 or levels.size < discard + kept:
        raise MeasurementError(
            f"the bitstream has {levels.size} samples, {discard + kept} are needed")
    record = levels[discard:discard + kept]
    weights = sinc2_weights(kept)
    return float(np.dot(weights[::-1], record[1:]))


def duty_difference_error(mean_high, mean_low, duty_high=12, duty_low=4, period=16):
    """Error of the two means' difference against its ideal, in percent."""
    ideal = 2.0 * (duty_high - duty_low) / period
    if ideal <= 0:
        raise MeasurementError("the high duty must exceed the low duty")
    return 100.0 * ((mean_high - mean_low) / ideal - 1.0)


def ramp_slope(samples):
    """Least-squares slope of a state ramp, per cycle."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 3 or not np.all(np.isfinite(samples)):
        raise MeasurementError("a ramp needs three or more finite samples")
    cycles = np.arange(samples.size)
    return float(np.polyfit(cycles, samples, 1)[0])


def charge_balance_gain_error(ramp_plus, ramp_minus, a1):
    """(Cs - Cdac) / Cdac from two charge-balance ramps of the first integrator.

    ramp_plus is x1 (in units of the reference difference) after each cycle at
    +FS with d = +1, ramp_minus at -FS with d = -1. Half their slope
    difference is (Cs - Cdac) / Ci; the OTA offset and differential injection
    add the same slope to both and cancel. Divided by the a1 of the code
    measured, this is g - 1.
    """
    if a1 <= 0:
        raise MeasurementError("a1 must be positive")
    return (ramp_slope(ramp_plus) - ramp_slope(ramp_minus)) / (2.0 * a1)


def charge_balance_offset(ramp_plus, ramp_minus, a1):
    """Input-referred offset of the first integrator, in units of full scale.

    The gain term has opposite signs in the two ramps and cancels in half
    their slope sum, which leaves the drift that the OTA offset and the
    differential injection add every cycle. Divided by a1, it is the input
    that would cause the same drift.
    """
    if a1 <= 0:
        raise MeasurementError("a1 must be positive")
    return (ramp_slope(ramp_plus) + ramp_slope(ramp_minus)) / (2.0 * a1)


def trim_code(gain_error, mid=TRIM_MID, step=TRIM_STEP, codes=TRIM_CODES):
    """Trim code that cancels a gain error measured at mid-code."""
    position = mid + gain_error / step
    if not -0.5 <= position <= codes - 0.5:
        raise MeasurementError(
            f"out of trim range: gain error {100 * gain_error:+.3f} % needs code {position:.2f}")
    return int(np.clip(np.floor(position + 0.5), 0, codes - 1))


def state_corrected_mean(bits, x1, discard, kept, a1):
    """sinc2 mean with the finite-record term of the first integrator removed.

    From x1[n+1] = x1[n] + a1 (g u[n] - d[n]), the weighted mean of d equals
    that of g u less (1/a1) sum w[n] (x1[n+1] - x1[n]). x1 is in units of the
    reference difference, one sample a cycle and one more than the bits.
    """
    levels = bits_to_levels(bits)
    x1 = np.asarray(x1, dtype=float)
    if x1.shape != (levels.size + 1,) or not np.all(np.isfinite(x1)):
        raise MeasurementError("x1 needs one finite sample a cycle and one more than the bits")
    if levels.size < discard + kept:
        raise MeasurementError(
            f"the bitstream has {levels.size} samples, {discard + kept} are needed")
    weights = sinc2_weights(kept)[::-1]
    steps = np.diff(x1)[discard + 1:discard + kept]
    return sinc2_mean(bits, discard, kept) + float(np.dot(weights, steps)) / a1


def trim_bit_weights(balance_errors, step=TRIM_STEP, bits=5):
    """Weight of each trim bit in steps, from charge-balance errors at codes 0 and 2**k.

    Scaled by the mid-code a1, a balance ramp at any code reads
    (Cs - Cdac(code)) / Cdac(mid), so the difference from code 0 is the
    capacitance that the code adds, in units of Cdac(mid).
    """
    needed = [0] + [2 ** bit for bit in range(bits)]
    missing = [code for code in needed if code not in balance_errors]
    if missing:
        raise MeasurementError(f"no balance error at codes {missing}")
    weights = [(balance_errors[0] - balance_errors[2 ** bit]) / step for bit in range(bits)]
    worst = max(abs(weight - 2 ** bit) for bit, weight in enumerate(weights))
    return {"weights": weights, "worst": worst}
