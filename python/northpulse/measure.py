"""Bitstream and charge-balance measurements."""

import numpy as np

TRIM_MID = 16
TRIM_STEP = 0.0025
TRIM_CODES = 32
BINARY_WEIGHTS = (1.0, 2.0, 4.0, 8.0, 16.0)

# Drawn trim-bit weights in steps of TRIM_STEP x Cdac(16), LSB first, as printed by
# `signoff sim signoff/northpulse.toml trim_bits --corner tt` on the extracted int1 of commit
# e32dc58. The production code is chosen from these.
DRAWN_WEIGHTS = (1.204, 2.270, 4.460, 8.831, 17.723)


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


def code_weight(code, weights=DRAWN_WEIGHTS):
    """Capacitance that a trim code adds to Cdac(0), in steps."""
    if not 0 <= code < 2 ** len(weights) or int(code) != code:
        raise MeasurementError(f"trim code {code} outside 0..{2 ** len(weights) - 1}")
    return float(sum(weight for bit, weight in enumerate(weights) if int(code) >> bit & 1))


def code_steps(weights):
    """The 2**bits - 1 steps between adjacent codes, in steps."""
    table = [code_weight(code, weights) for code in range(2 ** len(weights))]
    return np.diff(table)


def worst_step(weights):
    """Largest |step - 1| over the adjacent codes, and the code below it."""
    errors = np.abs(code_steps(weights) - 1.0)
    below = int(np.argmax(errors))
    return float(errors[below]), below


def trimmed_error(gain_error, code, mid=TRIM_MID, weights=DRAWN_WEIGHTS, step=TRIM_STEP):
    """Gain error left at a code, for a gain error measured at code mid."""
    origin = code_weight(TRIM_MID, weights)
    cdac_mid = 1.0 + step * (code_weight(mid, weights) - origin)
    cdac = 1.0 + step * (code_weight(code, weights) - origin)
    return (1.0 + gain_error) * cdac_mid / cdac - 1.0


def trim_code(gain_error, mid=TRIM_MID, weights=DRAWN_WEIGHTS, step=TRIM_STEP):
    """Trim code that cancels a gain error measured at code mid, from a table of bit weights.

    g = Cs / Cdac, so the code wanted is the one whose Cdac lies nearest
    Cs = (1 + gain_error) Cdac(mid). Beyond the end codes by more than half
    their own step the gain error is out of trim range.
    """
    table = np.array([code_weight(code, weights) for code in range(2 ** len(weights))])
    origin = table[TRIM_MID]
    wanted = origin + ((1.0 + gain_error) * (1.0 + step * (table[mid] - origin)) - 1.0) / step
    low = table[0] - (table[1] - table[0]) / 2
    high = table[-1] + (table[-1] - table[-2]) / 2
    if not low <= wanted <= high:
        raise MeasurementError(
            f"out of trim range: gain error {100 * gain_error:+.3f} % needs "
            f"{wanted - table[0]:.2f} steps above code 0, the array spans {table[-1] - table[0]:.2f}")
    return int(np.argmin(np.abs(table - wanted)))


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
    step_error, below = worst_step(weights)
    return {"weights": weights, "worst": worst, "worst_step": step_error, "step_below": below}
