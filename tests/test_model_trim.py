"""Tests of the production trim on the model across two parameter sets."""

import pytest

from northpulse import fit, measure, model


def loop_gain(params, code):
    """The loop's DC gain from the charge-conserving pole, as the model's own equations give it."""
    modulator = model.Modulator(params, code)
    return modulator.gain / (1 + (1 - modulator.p1) * modulator.b2 / (modulator.b_dac * modulator.a2))


def production_fit(params, code, weights=measure.BINARY_WEIGHTS):
    return fit.fit(model.ramp_means(model.production_ramp(params, code)), code, weights)


@pytest.mark.parametrize("trim_db, held_db", [(60.0, 50.0), (50.0, 60.0)])
def test_gain_drift_from_trim_to_held_condition(trim_db, held_db):
    # Trimmed with one A0, judged with another: the error is the drift of the loop gain
    trim_set = model.Parameters.ideal(gain=1.004, a0=10 ** (trim_db / 20))
    held_set = model.Parameters.ideal(gain=1.004, a0=10 ** (held_db / 20))
    trimmed = production_fit(trim_set, measure.TRIM_MID)
    code = trimmed["code"]
    held = production_fit(held_set, code)
    predicted_trim = loop_gain(trim_set, measure.TRIM_MID) - 1
    predicted_held = loop_gain(held_set, code) - 1
    print(f"A0 {trim_db} -> {held_db} dB: trim {100 * trimmed['gain_error']:+.4f} % "
          f"(predicted {100 * predicted_trim:+.4f} %), code {code}, held "
          f"{100 * held['gain_error']:+.4f} % (predicted {100 * predicted_held:+.4f} %)")
    assert trimmed["gain_error"] == pytest.approx(predicted_trim, abs=2e-4)
    assert code == measure.trim_code(predicted_trim, weights=measure.BINARY_WEIGHTS)
    assert held["gain_error"] == pytest.approx(predicted_held, abs=2e-4)

    # The drift itself, against a factor of 2 or a swapped sign
    drift = held["gain_error"] - (loop_gain(trim_set, code) - 1)
    assert drift == pytest.approx(predicted_held - (loop_gain(trim_set, code) - 1), abs=2e-4)
    assert abs(drift) > 0.001


def test_same_set_leaves_only_the_code_step():
    params = model.Parameters.ideal(gain=1.004, a0=10 ** 2.5)
    code = production_fit(params, measure.TRIM_MID)["code"]
    assert abs(production_fit(params, code)["gain_error"]) <= measure.TRIM_STEP / 2


@pytest.mark.parametrize("gain", [0.965, 0.9965, 1.0, 1.02])
def test_drawn_bits_and_table_trim_within_the_band(gain):
    # The model with bits of 1.2 steps a unit, trimmed from the same table; a step is
    # TRIM_STEP x Cdac(16), as trim_bits measures it
    weights = tuple(1.2 * 2 ** bit for bit in range(5))
    step = measure.TRIM_STEP * 0.86e-12 / gain
    params = model.Parameters.ideal(gain=gain, a0=10 ** 2.5,
                                    cdac1_bits=tuple(step * weight for weight in weights))
    code = production_fit(params, measure.TRIM_MID, weights)["code"]
    left = production_fit(params, code, weights)["gain_error"]
    print(f"g = {gain}: code {code}, {100 * left:+.4f} % left")
    assert abs(left) <= 0.6 * measure.TRIM_STEP * 1.2
