"""Tests of the bitstream and charge-balance measurements."""

import numpy as np
import pytest

from northpulse import measure


def first_order_bits(level, count):
    """Bitstream of an ideal first-order modulator at a constant level."""
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1 if state >= 0 else 0
        bits.append(bit)
        state += level - (2 * bit - 1)
    return np.array(bits)


def pwm_bits(duty, count, gain=1.0):
    """Bitstream of a first-order modulator fed the 16-sample PWM pattern."""
    state, bits = 0.0, []
    for n in range(count):
        level = gain * (1.0 if n % 16 < duty else -1.0)
        bit = 1 if state >= 0 else 0
        bits.append(bit)
        state += level - (2 * bit - 1)
    return np.array(bits)


def test_sinc2_weights_are_triangular():
    weights = measure.sinc2_weights(8)
    assert weights.size == 7
    assert weights.sum() == pytest.approx(1.0)
    assert np.argmax(weights) == 3
    assert weights[0] == pytest.approx(weights[-1])


def test_sinc2_mean_of_a_constant_level():
    bits = first_order_bits(0.25, 160)
    assert measure.sinc2_mean(bits, 32, 128) == pytest.approx(0.25, abs=0.02)


def test_sinc2_mean_sign_follows_the_level():
    assert measure.sinc2_mean(first_order_bits(-0.5, 160), 32, 128) < -0.45
    assert measure.sinc2_mean(first_order_bits(0.5, 160), 32, 128) > 0.45


def test_duty_difference_of_an_ideal_loop():
    high = measure.sinc2_mean(pwm_bits(12, 160), 32, 128)
    low = measure.sinc2_mean(pwm_bits(4, 160), 32, 128)
    assert measure.duty_difference_error(high, low) == pytest.approx(0.0, abs=1.0)


def test_duty_difference_catches_half_gain_and_swapped_sign():
    assert measure.duty_difference_error(0.25, -0.25) == pytest.approx(-50.0)
    assert measure.duty_difference_error(-0.5, 0.5) == pytest.approx(-200.0)
    assert measure.duty_difference_error(0.505, -0.5) == pytest.approx(0.5)


def test_charge_balance_gain_error_known_answer():
    a1, gain = 0.1, 1.02
    offset = 0.003
    cycles = np.arange(8)
    plus = cycles * (a1 * (gain - 1.0) + offset)
    minus = cycles * (-a1 * (gain - 1.0) + offset)
    assert measure.charge_balance_gain_error(plus, minus, a1) == pytest.approx(0.02, rel=1e-9)
    assert measure.charge_balance_gain_error(minus, plus, a1) == pytest.approx(-0.02, rel=1e-9)


def test_trim_code_known_answers():
    assert measure.trim_code(0.0) == 16
    assert measure.trim_code(-0.03) == 4
    assert measure.trim_code(0.0375) == 31
    assert measure.trim_code(0.0050) == 18
    assert measure.trim_code(-0.0050) == 14


def test_trim_code_out_of_range_fails():
    with pytest.raises(measure.MeasurementError, match="out of trim range"):
        measure.trim_code(0.045)
    with pytest.raises(measure.MeasurementError, match="out of trim range"):
        measure.trim_code(-0.043)


def test_missing_or_garbled_bitstreams_fail():
    with pytest.raises(measure.MeasurementError):
        measure.sinc2_mean(np.array([]), 0, 4)
    with pytest.raises(measure.MeasurementError):
        measure.sinc2_mean(first_order_bits(0.0, 100), 32, 128)
    with pytest.raises(measure.MeasurementError):
        measure.sinc2_mean(np.array([0, 1, 2, 1] * 40), 32, 128)
    with pytest.raises(measure.MeasurementError):
        measure.charge_balance_gain_error([0.0, np.nan, 0.1], [0.0, 0.1, 0.2], 0.1)


def test_state_corrected_mean_removes_the_record_term():
    a1, gain = 0.1, 1.0
    x1, bits = [0.0], []
    for n in range(160):
        level = gain * (1.0 if n % 16 < 12 else -1.0)
        bit = 1 if x1[-1] >= 0 else 0
        bits.append(bit)
        x1.append(x1[-1] + a1 * (level - (2 * bit - 1)))
    weights = measure.sinc2_weights(128)[::-1]
    levels = np.array([1.0 if n % 16 < 12 else -1.0 for n in range(160)])
    ideal = float(np.dot(weights, levels[33:160]))
    corrected = measure.state_corrected_mean(np.array(bits), np.array(x1), 32, 128, a1)
    assert corrected == pytest.approx(ideal, abs=1e-12)


def test_trim_bit_weights_known_and_swapped():
    step = measure.TRIM_STEP

    def balance_errors(weights):
        cdac = {0: 384.0}
        for code in (1, 2, 4, 8, 16, 31):
            cdac[code] = 384.0 + sum(w for bit, w in enumerate(weights) if code >> bit & 1)
        return {code: (400.0 - value) / 400.0 for code, value in cdac.items()}

    good = measure.trim_bit_weights(balance_errors([1, 2, 4, 8, 16]))
    assert good["weights"] == pytest.approx([1, 2, 4, 8, 16], abs=1e-9)
    assert good["worst"] == pytest.approx(0.0, abs=1e-9)
    swapped = measure.trim_bit_weights(balance_errors([8, 2, 4, 1, 16]))
    assert swapped["weights"][0] == pytest.approx(8.0, abs=1e-9)
    assert swapped["worst"] == pytest.approx(7.0, abs=1e-9)
    halved = measure.trim_bit_weights(balance_errors([0.5, 1, 2, 4, 8]))
    assert halved["worst"] == pytest.approx(8.0, abs=1e-9)
    assert step == pytest.approx(1 / 400)


def test_trim_bit_weights_from_a_simulated_balance():
    errors = {0: 0.039942, 1: 0.037462, 2: 0.034970, 4: 0.029993, 8: 0.020037,
              16: 0.000125, 31: -0.037221}
    weights = measure.trim_bit_weights(errors)["weights"]
    assert weights == pytest.approx([0.992, 1.989, 3.980, 7.962, 15.927], abs=0.002)


def test_trim_bit_weights_need_every_code():
    with pytest.raises(measure.MeasurementError):
        measure.trim_bit_weights({0: 0.0, 16: 0.0, 1: 0.0})


def test_charge_balance_offset_cancels_the_gain_term():
    a1, gain_error, offset = 0.1, 0.004, 0.002
    cycles = np.arange(9)
    plus = (a1 * gain_error + a1 * offset) * cycles
    minus = (-a1 * gain_error + a1 * offset) * cycles
    assert measure.charge_balance_offset(plus, minus, a1) == pytest.approx(offset)
    assert measure.charge_balance_gain_error(plus, minus, a1) == pytest.approx(gain_error)


def test_charge_balance_offset_needs_a_positive_a1():
    with pytest.raises(measure.MeasurementError):
        measure.charge_balance_offset(np.zeros(9), np.zeros(9), 0.0)
