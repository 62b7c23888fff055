"""Behavioural model of the modulator."""

import dataclasses
import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

from . import measure
from .record import DISCARD, DUTY_HIGH, DUTY_LOW, KEPT, RECORD

BOLTZMANN = 1.380649e-23
OSR = 32
PERIOD = 16
RAMP_STEPS = 16
RAMP_RESET = 2
RAMP_DISCARD = 64
RAMP_KEPT = 960

# An input this close to the comparator's threshold is a tie and decides 0. The
# ideal loop leaves x2 at an exact zero at the fourth strobe after reset, where the
# transistor comparator decided 0 at tt, and rounding would otherwise pick the bit.
TIE = 1e-12

# Fields that may be infinite: no limit, or an ideal OTA
UNBOUNDED = {"a0_1", "a0_2", "slew1", "swing1"}
POSITIVE = {"vref", "cs1", "cdac1", "ci1", "cs2", "cdac2", "ci2", "a0_1", "a0_2", "slew1",
            "phase", "temp", "swing1"}
NON_NEGATIVE = {"cp1", "cp2", "noise1", "noise2", "comp_hysteresis"}


class ParameterError(ValueError):
    """A parameter set that no model can be built from."""


@dataclass(frozen=True)
class Parameters:
    """Block figures of one corner in SI units."""

    # References and int1, Cdac at mid-code and each trim bit's capacitance, LSB first
    vref: float
    cs1: float
    cdac1: float
    cdac1_bits: tuple
    ci1: float
    cp1: float

    # int2
    cs2: float
    cdac2: float
    ci2: float
    cp2: float

    # OTAs
    a0_1: float
    a0_2: float
    settle1: float
    slew1: float
    phase: float

    # Input-referred OTA noise in V rms per sample, estimated from .noise
    noise1: float
    noise2: float
    temp: float

    # Comparator, referred to x2 in volts
    comp_offset: float
    comp_hysteresis: float

    # Full-scale units lost at each PWM transition
    edge: float
    swing1: float

    def __post_init__(self):
        bits = self.cdac1_bits
        if not isinstance(bits, tuple) or len(bits) != len(measure.BINARY_WEIGHTS):
            raise ParameterError(f"cdac1_bits must be a tuple of {len(measure.BINARY_WEIGHTS)} "
                                 f"capacitances, got {bits!r}")
        for bit, value in enumerate(bits):
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
                    or not math.isfinite(value) or value <= 0:
                raise ParameterError(f"trim bit {bit} capacitance {value!r} must be a positive number")
        for field in dataclasses.fields(self):
            if field.name == "cdac1_bits":
                continue
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ParameterError(f"{field.name} is {value!r}, not a number")
            value = float(value)
            if math.isnan(value):
                raise ParameterError(f"{field.name} is NaN")
            if math.isinf(value) and not (field.name in UNBOUNDED and value > 0):
                raise ParameterError(f"{field.name} is {value}")
            if field.name in POSITIVE and value <= 0:
                raise ParameterError(f"{field.name} = {value} must be positive")
            if field.name in NON_NEGATIVE and value < 0:
                raise ParameterError(f"{field.name} = {value} must not be negative")
        if not 0 <= self.settle1 < 1:
            raise ParameterError(f"settle1 = {self.settle1} must lie in [0, 1)")
        if self.a0_1 <= 1 or self.a0_2 <= 1:
            raise ParameterError("an OTA gain of 1 or less leaves no integrator")
        low = self.cdac1_at(0)
        if low <= 0:
            raise ParameterError(f"Cdac at code 0 would be {low:.3e} F")

    @classmethod
    def ideal(cls, gain=1.0, a0=math.inf, **changes):
        """Nominal capacitors with ideal OTAs, switches and comparator, at 27 C."""
        cs1 = 0.86e-12
        values = dict(
            vref=0.5, cs1=cs1, cdac1=cs1 / gain,
            cdac1_bits=tuple(measure.TRIM_STEP * cs1 * weight for weight in measure.BINARY_WEIGHTS),
            ci1=10 * cs1, cp1=0.0, cs2=250e-15, cdac2=75e-15, ci2=1e-12, cp2=0.0,
            a0_1=a0, a0_2=a0, settle1=0.0, slew1=math.inf, phase=23e-9,
            noise1=0.0, noise2=0.0, temp=300.15, comp_offset=0.0, comp_hysteresis=0.0,
            edge=0.0, swing1=math.inf)
        values.update(changes)
        return cls(**values)

    def cdac1_at(self, code):
        """int1's DAC capacitance at a trim code: the bits that the code sets, as drawn."""
        if not 0 <= code < measure.TRIM_CODES or int(code) != code:
            raise ParameterError(f"trim code {code} outside 0..{measure.TRIM_CODES - 1}")
        return (self.cdac1 + measure.code_weight(code, self.cdac1_bits)
                - measure.code_weight(measure.TRIM_MID, self.cdac1_bits))


def pole(sampled, ci, a0):
    """Charge-conserving pole and branch gain of an SC integrator with OTA gain a0.

    sampled is every capacitance on the summing node besides Ci.
    """
    beta = ci / (ci + sampled)
    return 1.0 - sampled / (ci * a0), 1.0 - 1.0 / (beta * a0)


def settled(step, params):
    """The part of int1's output step (units of vref) reached by the end of phi2.

    The output slews at slew1 while the step exceeds what the linear time
    constant can follow, then settles exponentially for the rest of the phase.
    """
    volts = abs(step) * params.vref
    if volts == 0.0:
        return 0.0
    tau = params.phase / -math.log(params.settle1) if params.settle1 > 0 else 0.0
    rate = params.slew1
    if volts <= rate * tau:
        moved = volts * (1.0 - params.settle1)
    else:
        slewing = volts / rate - tau
        if slewing >= params.phase:
            moved = rate * params.phase
        elif tau == 0.0:
            moved = volts
        else:
            moved = volts - rate * tau * math.exp(-(params.phase - slewing) / tau)
    return math.copysign(moved / params.vref, step)


class Modulator:
    """The loop at one trim code, stepped one clock cycle at a time.

    x1, x2 and their peaks since reset (peak1, peak2) are in units of vref.
    """

    def __init__(self, params, code=measure.TRIM_MID, seed=None):
        if not isinstance(params, Parameters):
            raise ParameterError("params must be a Parameters set")
        self.params = params
        self.code = code
        cdac1 = params.cdac1_at(code)

        # Pole and branch coefficients
        self.p1, k1 = pole(params.cs1 + cdac1 + params.cp1, params.ci1, params.a0_1)
        self.p2, k2 = pole(params.cs2 + params.cdac2 + params.cp2, params.ci2, params.a0_2)
        self.b_in = k1 * params.cs1 / params.ci1
        self.b_dac = k1 * cdac1 / params.ci1
        self.a2 = k2 * params.cs2 / params.ci2
        self.b2 = k2 * params.cdac2 / params.ci2
        self.gain = params.cs1 / cdac1

        # Noise per cycle, units of vref: kT/C of both phases on both halves
        kt = BOLTZMANN * params.temp
        ktc1 = math.sqrt(4 * kt * (params.cs1 + cdac1)) / params.ci1
        ktc2 = math.sqrt(4 * kt * (params.cs2 + params.cdac2)) / params.ci2
        ota1 = params.noise1 * (params.cs1 + cdac1 + params.cp1) / params.ci1
        ota2 = params.noise2 * (params.cs2 + params.cdac2 + params.cp2) / params.ci2
        self.sigma1 = math.hypot(ktc1, ota1) / params.vref
        self.sigma2 = math.hypot(ktc2, ota2) / params.vref
        self.rng = None if seed is None else np.random.default_rng(seed)
        self.reset()

    def reset(self):
        """Clear both integrators and pwm_gen, with the latch set (d = +1)."""
        self.x1 = 0.0
        self.x2 = 0.0
        self.d = 1
        self.released = False
        self.peak1 = 0.0
        self.peak2 = 0.0

    def integrate(self, u, d):
        """One phi2 with decision d and no strobe; returns x1 and x2 after it."""
        self._loop(np.array([float(u)]), forced=np.array([d]))
        return self.x1, self.x2

    def run(self, u, forced=None):
        """Bits (0/1) for the inputs u, one a cycle, in units of full scale.

        The first call after reset integrates once more on u[0] with d = +1
        before the first strobe, as the circuit does in the phi2 in which
        reset is released. forced gives d (+-1) instead of the comparator.
        """
        u = np.asarray(u, dtype=float)
        if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
            raise ValueError("u must be a non-empty, finite, one-dimensional record")
        if forced is not None:
            forced = np.asarray(forced)
            if forced.shape != u.shape or not np.all(np.abs(forced) == 1):
                raise ValueError("forced needs one decision of +1 or -1 for every input")
        if not self.released:
            self._loop(u[:1], forced=np.array([1]))
        return self._loop(u, forced)

    def pwm_inputs(self, duty, cycles):
        """Sampled input of test mode at duty/16, the release cycle first, in full-scale units."""
        if not 0 <= duty < PERIOD or int(duty) != duty:
            raise ValueError(f"duty {duty} outside 0..{PERIOD - 1}")
        count = np.arange(cycles) % PERIOD
        pwm = np.concatenate(([0], (count < duty).astype(int)))
        edges = np.diff(pwm) != 0
        u = 2.0 * pwm - 1.0
        u[1:] -= self.params.edge * edges
        return u

    def run_pwm(self, duty, cycles):
        """Test mode from reset: pwm_gen at duty/16 on the sampling input, bits out."""
        u = self.pwm_inputs(duty, cycles)
        self.reset()

        # Integrate the release cycle on pwm's reset level
        self._loop(u[:1], forced=np.array([1]))
        return self._loop(u[1:])

    def trace_pwm(self, duty, cycles):
        """run_pwm with x1 and x2 before each decision and after the last, in units of vref."""
        u = self.pwm_inputs(duty, cycles)
        self.reset()
        self._loop(u[:1], forced=np.array([1]))
        bits = np.empty(cycles, dtype=int)
        x1 = np.empty(cycles + 1)
        x2 = np.empty(cycles + 1)
        for n in range(cycles):
            x1[n], x2[n] = self.x1, self.x2
            bits[n] = self._loop(u[n + 1:n + 2])[0]
        x1[cycles], x2[cycles] = self.x1, self.x2
        return bits, x1, x2

    def _loop(self, u, forced=None):
        params = self.params
        count = u.size
        bits = np.empty(count, dtype=int)

        # Draw the noise of every cycle at once
        if self.rng is not None:
            noise = self.rng.standard_normal((count, 2)) * (self.sigma1, self.sigma2)
            noise1, noise2 = noise[:, 0].tolist(), noise[:, 1].tolist()
        else:
            noise1 = noise2 = [0.0] * count

        # Take everything the loop reads into locals
        linear = params.settle1 == 0.0 and math.isinf(params.slew1)
        keep = 1.0 - params.settle1
        clip = params.swing1 / params.vref
        half = params.comp_hysteresis / 2
        offset = params.comp_offset
        vref = params.vref
        p1, p2 = self.p1, self.p2
        b_in, b_dac, a2, b2 = self.b_in, self.b_dac, self.a2, self.b2
        x1, x2, d = self.x1, self.x2, self.d
        peak1, peak2 = self.peak1, self.peak2
        inputs = u.tolist()
        decisions = None if forced is None else [int(value) for value in forced]

        for n in range(count):
            # Strobe on x2 held from the last phi2, with hysteresis about the last d
            if decisions is None:
                d = 1 if x2 * vref + offset + d * half > TIE else -1
            else:
                d = decisions[n]
            bits[n] = d > 0

            # Integrate with d in phi2
            step = b_in * inputs[n] - b_dac * d
            if linear:
                moved = step
            elif math.isinf(params.slew1):
                moved = step * keep
            else:
                moved = settled(step, params)
            x2 = p2 * x2 + a2 * x1 - b2 * d + noise2[n]
            x1 = p1 * x1 + moved + noise1[n]
            if x1 > clip:
                x1 = clip
            elif x1 < -clip:
                x1 = -clip

            # Track the swings
            if abs(x1) > peak1:
                peak1 = abs(x1)
            if abs(x2) > peak2:
                peak2 = abs(x2)

        self.x1, self.x2, self.d = x1, x2, d
        self.peak1, self.peak2 = peak1, peak2
        self.released = True
        return bits


def record(params, duty, code=measure.TRIM_MID, cycles=RECORD, seed=None):
    """The transistor bench's record: duty/16 from reset, bits of every decision."""
    return Modulator(params, code, seed).run_pwm(duty, cycles)


def production_ramp(params, code, seed=None):
    """The 16-step production ramp, one array of 1024 bits a step.

    Each step opens with an integrator and pwm_gen reset, so every step
    starts from the same state; only the noise runs on.
    """
    modulator = Modulator(params, code, seed)
    return [modulator.run_pwm(duty, RAMP_DISCARD + RAMP_KEPT) for duty in range(RAMP_STEPS)]


def ramp_means(steps):
    """sinc2 mean (480 + 480) of each production step."""
    return np.array([measure.sinc2_mean(bits, RAMP_DISCARD, RAMP_KEPT) for bits in steps])


def difference_error_pct(params, code=measure.TRIM_MID, seed=None):
    """Error of the 160-cycle 12/16 - 4/16 difference, percent, as the bench takes it."""
    high = record(params, DUTY_HIGH, code, seed=seed)
    low = record(params, DUTY_LOW, code, seed=None if seed is None else seed + 1)
    return measure.duty_difference_error(measure.sinc2_mean(high, DISCARD, KEPT),
                                         measure.sinc2_mean(low, DISCARD, KEPT),
                                         DUTY_HIGH, DUTY_LOW)


def tone_bin(samples):
    """Odd FFT bin near a twentieth of the band, so harmonics up to the 19th fall in band."""
    return (samples // (2 * OSR) // 20) | 1


def output_spectrum(params, amplitude, seed, samples=2 ** 16, code=measure.TRIM_MID):
    """Power spectrum of the Hann-windowed bitstream for a sine input, and the tone's bin."""
    if samples < 2 ** 10 or samples & (samples - 1):
        raise ValueError("samples must be a power of 2 of at least 1024")
    warmup = 512
    tone = tone_bin(samples)
    n = np.arange(-warmup, samples)
    u = amplitude * np.sin(2 * np.pi * tone * n / samples)
    bits = Modulator(params, code, seed).run(u)[warmup:]
    levels = 2.0 * bits - 1.0
    spectrum = np.abs(np.fft.rfft(levels * signal.windows.hann(samples, sym=False))) ** 2
    return spectrum, tone


def sndr_db(params, amplitude, seed, samples=2 ** 16, code=measure.TRIM_MID):
    """In-band SNDR of a sine of the given amplitude (full-scale units), dB."""
    spectrum, tone = output_spectrum(params, amplitude, seed, samples, code)
    band = samples // (2 * OSR)
    in_band = spectrum[:band + 1]

    # Split signal from noise and distortion
    signal_bins = slice(tone - 2, tone + 3)
    power = in_band[signal_bins].sum()
    rest = in_band.sum() - power - in_band[:3].sum()
    if power <= 0 or rest <= 0:
        raise ValueError("no signal or no noise in band")
    return 10 * math.log10(power / rest)


def peak_sndr(params, seed, amplitudes=None, samples=2 ** 16, code=measure.TRIM_MID):
    """Highest SNDR over an amplitude sweep; returns (dB, amplitude)."""
    if amplitudes is None:
        amplitudes = 10 ** (np.arange(-12.0, 0.1, 0.5) / 20)
    results = [(sndr_db(params, amplitude, seed, samples, code), float(amplitude))
               for amplitude in amplitudes]
    return max(results)
