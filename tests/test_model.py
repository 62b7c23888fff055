"""Tests of the behavioural model."""

import dataclasses
import math

import numpy as np
import pytest

from northpulse import measure, model

BOLTZMANN = 1.380649e-23
CS = 0.86e-12


def ideal(**changes):
    return model.Parameters.ideal(**changes)


def long_mean(modulator, duty, periods=1000):
    """sinc2 mean of a long PWM record, so the record's ends weigh nothing."""
    kept = 16 * periods
    return measure.sinc2_mean(modulator.run_pwm(duty, 64 + kept), 64, kept)


def step_noise(params, cycles=20000, seed=7):
    """x1 and x2 steps of a balanced int1 (u = +1, d = +1) from reset."""
    modulator = model.Modulator(params, seed=seed)
    states = np.array([modulator.integrate(1.0, 1) for _ in range(cycles)])
    return np.diff(np.vstack(([0.0, 0.0], states)), axis=0)


# First decisions after reset

def test_first_decisions_match_the_transistor_record_at_tt():
    params = ideal()
    print("duty 12:", "".join(map(str, model.record(params, 12)[:12])))
    assert "".join(map(str, model.record(params, 12)[:12])) == "001011111111"
    assert "".join(map(str, model.record(params, 4)[:12])) == "001011110000"


def test_record_has_the_bench_length():
    assert model.record(ideal(), 12).size == 160


def test_first_strobe_sees_minus_b2():
    modulator = model.Modulator(ideal())
    modulator.reset()
    x1, x2 = modulator.integrate(-1.0, 1)
    assert x1 == pytest.approx(-0.2)
    assert x2 == pytest.approx(-0.075)


def test_trace_follows_the_ideal_loop_from_reset():
    bits, x1, x2 = model.Modulator(ideal()).trace_pwm(12, 4)
    print("x1", x1, "x2", x2)
    assert x1[:3] == pytest.approx([-0.2, 0.0, 0.2], abs=1e-12)
    assert x2[:3] == pytest.approx([-0.075, -0.05, 0.025], abs=1e-12)
    assert bits.tolist() == [0, 0, 1, 0]


def test_trace_gives_the_record_bits():
    params = ideal(a0_1=316.0, a0_2=316.0, comp_offset=-0.75e-3)
    bits, x1, x2 = model.Modulator(params, 17).trace_pwm(4, 160)
    assert np.array_equal(bits, model.record(params, 4, 17))
    assert x1.shape == x2.shape == (161,)


# Charge-conserving pole

def test_pole_and_branch_gain_at_50_db():
    modulator = model.Modulator(ideal(a0_1=316.0))
    assert modulator.p1 == pytest.approx(1 - 0.2 / 316, rel=1e-12)
    assert modulator.b_in == pytest.approx(0.1 * (1 - 1.2 / 316), rel=1e-12)


@pytest.mark.parametrize("cdac2, expected", [(50e-15, -0.127), (75e-15, -0.191)])
def test_loop_dc_gain_from_the_pole(cdac2, expected):
    # The long-record 12/16 - 4/16 difference is the loop's DC gain
    # 1 / (1 + (1 - p1) b2 / (k1 a1 a2)), because int2 holds the mean of x1
    # at b2 / a2 times the mean of d. At A = 316 and (Cs + Cdac) / Ci = 0.2
    # that is -0.127 % with b2 = 2 a1 a2 and -0.191 % with the damped b2 = 3 a1 a2.
    modulator = model.Modulator(ideal(a0_1=316.0, cdac2=cdac2))
    error = measure.duty_difference_error(long_mean(modulator, 12), long_mean(modulator, 4))
    print(f"b2 = {cdac2 / 1e-12:.3f}: D - 1 = {error:+.4f} %")
    assert error == pytest.approx(expected, abs=0.01)


def test_ideal_loop_has_unity_dc_gain():
    modulator = model.Modulator(ideal())
    error = measure.duty_difference_error(long_mean(modulator, 12), long_mean(modulator, 4))
    assert abs(error) < 0.002


# Settling and slew

def test_linear_settling_residue():
    modulator = model.Modulator(ideal(settle1=0.01))
    x1, _ = modulator.integrate(1.0, -1)
    assert x1 == pytest.approx(0.2 * 0.99, rel=1e-12)


def test_slew_then_settle():
    # 0.1 V step, tau = 23 ns / ln(1000) = 3.330 ns, slewing for 10 - 3.330 ns
    params = ideal(settle1=1e-3, slew1=1e7)
    tau = 23e-9 / math.log(1000)
    residue = 1e7 * tau * math.exp(-(23e-9 - (1e-8 - tau)) / tau)
    x1, _ = model.Modulator(params).integrate(1.0, -1)
    assert residue == pytest.approx(2.48e-4, rel=0.01)
    assert x1 == pytest.approx((0.1 - residue) / 0.5, rel=1e-9)


def test_slew_through_the_whole_phase():
    x1, _ = model.Modulator(ideal(slew1=2e6)).integrate(1.0, -1)
    assert x1 == pytest.approx(2e6 * 23e-9 / 0.5, rel=1e-12)
    x1, _ = model.Modulator(ideal(slew1=2e6)).integrate(-1.0, 1)
    assert x1 == pytest.approx(-0.092, rel=1e-12)


def test_small_step_is_not_slew_limited():
    x1, _ = model.Modulator(ideal(settle1=1e-3, slew1=1e9)).integrate(1.0, -1)
    assert x1 == pytest.approx(0.2 * (1 - 1e-3), rel=1e-12)


# Noise

def test_no_noise_without_seed():
    steps = step_noise(ideal(noise1=1e-3, noise2=1e-3), cycles=50, seed=None)
    assert np.all(steps[:, 0] == 0.0)
    assert np.allclose(steps[:, 1], -0.075, rtol=0, atol=1e-15)


def test_ktc_noise_of_int1():
    # Both phases on both halves: 4kT (Cs + Cdac) of differential charge, 2 sqrt(2 kT/Cs) at the
    # input for Cdac = Cs
    temp = 300.15
    steps = step_noise(ideal(temp=temp))
    referred = np.std(steps[:, 0]) * 0.5 * 10
    expected = 2 * math.sqrt(2 * BOLTZMANN * temp / CS)
    print(f"kT/C at the input: {1e6 * referred:.2f} uV rms, expected {1e6 * expected:.2f} uV")
    assert referred == pytest.approx(expected, rel=0.03)


def test_ktc_noise_against_a_hand_value():
    # sqrt(4 x 1.380649e-23 x 300.15 x 1.72e-12) / 8.6e-12 / 0.5 for int1 and
    # sqrt(4 x 1.380649e-23 x 300.15 x 325e-15) / 1e-12 / 0.5 for int2
    modulator = model.Modulator(ideal(temp=300.15))
    assert modulator.sigma1 == pytest.approx(3.9268e-5, rel=1e-4)
    assert modulator.sigma2 == pytest.approx(1.4680e-4, rel=1e-4)


def test_ktc_noise_follows_temperature():
    cold = np.std(step_noise(ideal(temp=233.15))[:, 0])
    hot = np.std(step_noise(ideal(temp=358.15))[:, 0])
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 233.15), rel=0.03)


def test_ota_noise_of_both_integrators():
    # Noise gain onto the held charge is (Cs + Cdac + Cp) / Ci
    steps = step_noise(ideal(temp=1e-6, noise1=100e-6, cp1=0.86e-12))
    assert np.std(steps[:, 0]) == pytest.approx(100e-6 * 0.3 / 0.5, rel=0.03)

    # Keep int1 quiet here, since x2 integrates x1's random walk
    steps = step_noise(ideal(temp=1e-6, noise2=200e-6))
    assert np.std(steps[:, 1]) == pytest.approx(200e-6 * 0.325 / 0.5, rel=0.03)


def test_same_seed_same_bits():
    params = ideal(noise1=60e-6)
    first = model.record(params, 12, seed=3)
    assert np.array_equal(first, model.record(params, 12, seed=3))
    assert not np.array_equal(first, model.record(params, 12, seed=4))


# Comparator

@pytest.mark.parametrize("offset, bit", [(0.035, 0), (0.040, 1), (-0.040, 0)])
def test_offset_at_the_first_strobe(offset, bit):
    # x2 after release is -b2 vref = -37.5 mV
    assert model.record(ideal(comp_offset=offset), 12)[0] == bit


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_offset_moves_the_mean_of_a_leaky_loop(offset):
    # Both integrators leak, so x2's mean shift of -offset / vref reaches the
    # output as (1 - p1)(1 - p2) / (k1 k2 a1 a2) offset / vref.
    a0 = 50.0
    inputs = np.full(16064, 0.3)
    base = measure.sinc2_mean(model.Modulator(ideal(a0=a0)).run(inputs), 64, 16000)
    moved = measure.sinc2_mean(model.Modulator(ideal(a0=a0, comp_offset=offset)).run(inputs),
                               64, 16000)
    k1, k2 = 1 - 1.2 / a0, 1 - 1.325 / a0
    expected = (0.2 / a0) * (0.325 / a0) / (k1 * k2 * 0.1 * 0.25) * offset / 0.5
    assert moved - base == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("hysteresis, bit", [(0.070, 0), (0.080, 1)])
def test_hysteresis_holds_the_reset_decision(hysteresis, bit):
    # The latch holds d = +1 from reset until x2 falls below -h/2
    assert model.record(ideal(comp_hysteresis=hysteresis), 12)[0] == bit


# Edge term

@pytest.mark.parametrize("duty", [4, 12])
def test_edge_term_shifts_the_pwm_mean(duty):
    alpha = 0.01
    plain = long_mean(model.Modulator(ideal()), duty)
    shifted = long_mean(model.Modulator(ideal(edge=alpha)), duty)
    assert shifted - plain == pytest.approx(-alpha * 2 / 16, rel=0.02)


def test_edge_term_needs_transitions():
    modulator = model.Modulator(ideal(edge=0.01))
    assert long_mean(modulator, 0, periods=10) == pytest.approx(-1.0, abs=1e-12)


# Clipping

def test_int1_clips_at_its_swing():
    modulator = model.Modulator(ideal(swing1=0.1))
    for _ in range(3):
        x1, _ = modulator.integrate(1.0, -1)
    assert x1 == pytest.approx(0.2)
    for _ in range(5):
        x1, _ = modulator.integrate(-1.0, 1)
    assert x1 == pytest.approx(-0.2)


# Trim and 160-cycle difference

def test_higher_code_lowers_the_gain():
    params = ideal()
    assert model.Modulator(params, code=20).gain == pytest.approx(1 / (1 + 4 * 0.0025))
    assert model.Modulator(params, code=12).gain > 1


def test_dac_sums_the_drawn_bits():
    # Bits as drawn before unit elements: code 15 lies 0.107 step below code 16
    step = 0.0025 * CS
    params = ideal(cdac1_bits=(1.214 * step, 2.330 * step, 4.356 * step, 8.362 * step, 16.369 * step))
    assert params.cdac1_at(16) == pytest.approx(CS)
    assert params.cdac1_at(15) - params.cdac1_at(16) == pytest.approx(-0.107 * step, rel=1e-9)
    assert params.cdac1_at(0) == pytest.approx(CS - 16.369 * step)
    assert params.cdac1_at(31) - params.cdac1_at(0) == pytest.approx(32.631 * step)
    assert model.Modulator(params, code=17).gain == pytest.approx(1 / (1 + 1.214 * 0.0025))


@pytest.mark.parametrize("a0_db, band", [(50, 0.54), (70, 0.34)])
@pytest.mark.parametrize("gain", [1.0, 0.97])
def test_trimmed_difference_within_the_damped_loop_band(gain, a0_db, band):
    params = ideal(gain=gain, a0=10 ** (a0_db / 20))
    code = measure.trim_code(gain - 1, weights=measure.BINARY_WEIGHTS)
    error = model.difference_error_pct(params, code)
    print(f"g = {gain}, A = {a0_db} dB, code {code}: {error:+.3f} %")
    assert abs(error) <= band


def test_untrimmed_gain_shows_in_the_difference():
    error = model.difference_error_pct(ideal(gain=0.97, a0=10 ** 3.5))
    assert error == pytest.approx(-3.0, abs=0.4)


# Production ramp

def test_production_ramp_means():
    steps = model.production_ramp(ideal(), 16)
    assert len(steps) == 16 and all(bits.size == 1024 for bits in steps)
    levels = 2 * np.arange(16) / 16 - 1
    assert np.max(np.abs(model.ramp_means(steps) - levels)) < 1e-4


def test_production_ramp_slope_follows_the_gain():
    means = model.ramp_means(model.production_ramp(ideal(gain=0.97), 16))
    levels = 2 * np.arange(16) / 16 - 1
    slope = np.polyfit(levels[1:], means[1:], 3)[2]
    assert slope == pytest.approx(0.97, abs=5e-4)


# SNDR

def test_peak_sndr_of_the_ideal_loop():
    peak, amplitude = model.peak_sndr(ideal(), None)
    print(f"peak SNDR {peak:.2f} dB at {20 * math.log10(amplitude):.1f} dBFS")
    assert 56.0 < peak < 58.0
    assert 0.6 < amplitude < 0.95


def test_overload_lowers_sndr():
    assert model.sndr_db(ideal(), 1.0, None, samples=2 ** 14) < 40


# Garbled parameters

def test_ideal_set_is_valid():
    fields = [field.name for field in dataclasses.fields(model.Parameters)]
    assert fields[:22] == ["vref", "cs1", "cdac1", "cdac1_bits", "ci1", "cp1", "cs2", "cdac2",
                           "ci2", "cp2", "a0_1", "a0_2", "settle1", "slew1", "phase", "noise1",
                           "noise2", "temp", "comp_offset", "comp_hysteresis", "edge", "swing1"]


@pytest.mark.parametrize("changes", [
    {"cs1": -0.86e-12}, {"ci2": 0.0}, {"cp1": -1e-15}, {"a0_1": math.nan},
    {"noise1": math.nan}, {"vref": math.inf}, {"settle1": 1.0}, {"temp": -1.0},
    {"comp_offset": math.inf}, {"slew1": "fast"}, {"cdac1_bits": (2e-15,) * 4}, {"a0_2": 1.0},
    {"cdac1_bits": (2e-15, 4e-15, -8e-15, 16e-15, 32e-15)}, {"cdac1_bits": [2e-15] * 5},
    {"cdac1_bits": (2e-15, 4e-15, 8e-15, 16e-15, 0.9e-12)},
])
def test_garbled_parameter_fails(changes):
    with pytest.raises(model.ParameterError):
        ideal(**changes)


def test_missing_parameter_fails():
    values = dataclasses.asdict(ideal())
    del values["ci1"]
    with pytest.raises(TypeError):
        model.Parameters(**values)


@pytest.mark.parametrize("code", [-1, 32, 15.5])
def test_trim_code_outside_the_array_fails(code):
    with pytest.raises(model.ParameterError):
        model.Modulator(ideal(), code=code)


def test_duty_outside_the_counter_fails():
    with pytest.raises(ValueError):
        model.record(ideal(), 16)


def test_non_finite_input_fails():
    with pytest.raises(ValueError):
        model.Modulator(ideal()).run([0.1, math.nan])


def test_swing_peaks_under_pwm():
    modulator = model.Modulator(ideal(gain=0.96))
    modulator.run_pwm(9, 160)
    print(f"x1 peak {1e3 * 0.5 * modulator.peak1:.1f} mV, x2 peak {1e3 * 0.5 * modulator.peak2:.1f} mV")
    assert 0.40 < 0.5 * modulator.peak1 < 0.46
    modulator.reset()
    assert modulator.peak1 == 0.0 and modulator.peak2 == 0.0


def test_forced_decisions_must_be_signs():
    with pytest.raises(ValueError):
        model.Modulator(ideal()).run([0.1, 0.2], forced=[1, 0])
