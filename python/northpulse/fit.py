"""Production gain trim fit.

A trim bitstream file is plain ASCII text. Lines that start with '#' are
comments and may stand anywhere before the first step. Four keys follow, one
a line and in this order, each with a non-negative integer:

    # north-pulse trim bitstream
    steps 16
    reset 2
    discard 64
    kept 960
    step 0 0110...
    ...
    step 15 1011...

steps is the number of step lines, reset the integrator reset cycles that
open each step, and discard and kept the decisions dropped and averaged.
Exactly `steps` step lines follow, k = 0 to steps - 1 in order, each with
discard + kept characters of 0 and 1 (1 is +1, dout high), and every line
ends with a newline. Anything else in the file is an error.

The production trim records 16 steps at PWM duty k/16. The fit takes each
step's sinc2 mean over its kept decisions and fits
y = e0 + (1 + e1) x + e2 x^2 + e3 x^3 on x = 2k/16 - 1 for k = 1 to 15.
Step 0 is reported but not fitted, because its input of -g full scale
overloads the loop for g > 1. The trim code is the one whose drawn Cdac,
from the table of drawn bit weights, lies nearest Cs.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure

TRIM_STEPS = 16
KEYS = ("steps", "reset", "discard", "kept")
TITLE = "north-pulse trim bitstream"


class OutOfTrimRange(measure.MeasurementError):
    """A gain error that no trim code cancels; the fit is kept for the report."""

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


@dataclass
class Bitstream:
    steps: list
    reset: int
    discard: int
    kept: int


def log(message):
    print(f"fit: {message}", file=sys.stderr, flush=True)


def write_bitstream(path, steps_bits, reset, discard, kept, comments=(TITLE,)):
    """Write step records in the trim bitstream format."""
    lines = [f"# {comment}" for comment in comments]
    lines += [f"steps {len(steps_bits)}", f"reset {reset}", f"discard {discard}", f"kept {kept}"]
    for index, bits in enumerate(steps_bits):
        bits = np.asarray(bits)
        if bits.shape != (discard + kept,) or not np.all((bits == 0) | (bits == 1)):
            raise measure.MeasurementError(
                f"step {index} needs {discard + kept} bits of 0 and 1")
        lines.append(f"step {index} " + "".join("1" if bit else "0" for bit in bits))
    Path(path).write_text("\n".join(lines) + "\n")


def parse_count(text, where):
    if not text.isdigit() or not text.isascii():
        raise measure.MeasurementError(f"{where}: '{text}' is not a non-negative integer")
    return int(text)


def read_bitstream(path):
    """Read a trim bitstream file; any deviation from the format is an error."""
    path = Path(path)
    try:
        text = path.read_bytes().decode("ascii")
    except OSError as error:
        raise measure.MeasurementError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise measure.MeasurementError(
            f"{path}: byte {error.start} is not ASCII") from None
    if not text:
        raise measure.MeasurementError(f"{path}: the file is empty")
    if not text.endswith("\n"):
        raise measure.MeasurementError(
            f"{path}: truncated, the last line has no newline")
    lines = text[:-1].split("\n")

    # Read comments and keys
    values = {}
    for number, line in enumerate(lines, 1):
        if line.startswith("#"):
            continue
        if len(values) == len(KEYS):
            break
        expected = KEYS[len(values)]
        parts = line.split(" ")
        if len(parts) != 2 or parts[0] != expected:
            raise measure.MeasurementError(
                f"{path}:{number}: expected '{expected} N', found '{line[:40]}'")
        values[expected] = parse_count(parts[1], f"{path}:{number}")
    else:
        if len(values) < len(KEYS):
            raise measure.MeasurementError(f"{path}: missing key {KEYS[len(values)]}")
        raise measure.MeasurementError(f"{path}: incomplete, no step lines")
    if values["steps"] < 1:
        raise measure.MeasurementError(f"{path}: steps must be 1 or more")
    length = values["discard"] + values["kept"]

    # Read the steps in order
    body = lines[number - 1:]
    steps = []
    for index, line in enumerate(body):
        where = f"{path}:{number + index}"
        if index >= values["steps"]:
            raise measure.MeasurementError(
                f"{where}: trailing text after the last of {values['steps']} steps")
        parts = line.split(" ")
        if len(parts) != 3 or parts[0] != "step":
            raise measure.MeasurementError(f"{where}: expected 'step {index} BITS', "
                                           f"found '{line[:40]}'")
        if parse_count(parts[1], where) != index:
            raise measure.MeasurementError(f"{where}: step {parts[1]} where step {index} belongs")
        bits = parts[2]
        stray = next((column for column, char in enumerate(bits) if char not in "01"), None)
        if stray is not None:
            raise measure.MeasurementError(
                f"{where}: step {index} holds '{bits[stray]}' at bit {stray}, only 0 and 1 may stand")
        if len(bits) != length:
            raise measure.MeasurementError(
                f"{where}: step {index} holds {len(bits)} bits, discard + kept is {length}")
        steps.append(np.frombuffer(bits.encode(), dtype=np.uint8) - ord("0"))
    if len(steps) != values["steps"]:
        raise measure.MeasurementError(
            f"{path}: incomplete, {len(steps)} of {values['steps']} steps")
    return Bitstream(steps, values["reset"], values["discard"], values["kept"])


def step_means(bitstream):
    """sinc2 mean of every step over its kept decisions."""
    return [measure.sinc2_mean(bits, bitstream.discard, bitstream.kept)
            for bits in bitstream.steps]


def fit(means, code=measure.TRIM_MID, weights=measure.DRAWN_WEIGHTS):
    """e0..e3, gain error, offset and trim code from the 16 step means.

    code is the trim code the steps were recorded at, and weights the trim
    bits' table that the code is chosen from. Raises OutOfTrimRange, which
    carries the fit, when no code cancels the gain error.
    """
    means = np.asarray(means, dtype=float)
    if means.shape != (TRIM_STEPS,):
        raise measure.MeasurementError(
            f"the trim needs {TRIM_STEPS} step means, got {means.size}")
    if not np.all(np.isfinite(means[1:])):
        raise measure.MeasurementError("a fitted step mean is not finite")

    # Fit the cubic on steps 1 to 15
    duty = np.arange(1, TRIM_STEPS)
    x = 2.0 * duty / TRIM_STEPS - 1.0
    basis = np.vander(x, 4, increasing=True)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, means[1:], rcond=None)
    if rank < 4:
        raise measure.MeasurementError("the fit is singular")
    e0, slope, e2, e3 = (float(value) for value in coefficients)
    result = {"e0": e0, "e1": slope - 1.0, "e2": e2, "e3": e3,
              "gain": slope, "gain_error": slope - 1.0, "offset": e0,
              "residual": float(np.max(np.abs(basis @ coefficients - means[1:])))}

    # Pick the code
    try:
        result["code"] = measure.trim_code(result["gain_error"], mid=code, weights=weights)
    except measure.MeasurementError as error:
        raise OutOfTrimRange(str(error), result) from None
    return result


def report(result, out=sys.stdout):
    """Print a fit as name = value lines."""
    for name in ("e0", "e1", "e2", "e3"):
        print(f"{name} = {result[name]:+.6f}", file=out)
    print(f"gain = {result['gain']:+.6f}", file=out)
    print(f"gain_err_pct = {100 * result['gain_error']:+.4f}", file=out)
    print(f"offset_pct = {100 * result['offset']:+.4f}", file=out)
    print(f"fit_residual = {result['residual']:.6f}", file=out)
    if "code" in result:
        print(f"trim_code = {result['code']}", file=out)


def trim_file(path, out=sys.stdout, code=measure.TRIM_MID):
    """Read, average, fit and report one file; errors propagate."""
    log(f"reading {path}")
    bitstream = read_bitstream(path)
    log(f"{len(bitstream.steps)} steps, reset {bitstream.reset}, "
        f"discard {bitstream.discard}, kept {bitstream.kept}")
    if len(bitstream.steps) != TRIM_STEPS:
        raise measure.MeasurementError(
            f"{path}: incomplete for the trim, {len(bitstream.steps)} of {TRIM_STEPS} steps")

    # Average each step
    means = step_means(bitstream)
    for index, mean in enumerate(means):
        ideal = 2.0 * index / TRIM_STEPS - 1.0
        note = ", not fitted" if index == 0 else ""
        print(f"step{index}_mean = {mean:+.6f}", file=out)
        log(f"step {index}: duty {index}/{TRIM_STEPS}, mean {mean:+.6f}, "
            f"ideal {ideal:+.4f}{note}")

    # Fit and pick the code
    log("fitting y = e0 + (1 + e1) x + e2 x^2 + e3 x^3 on steps 1 to 15")
    try:
        result = fit(means, code)
    except OutOfTrimRange as error:
        report(error.result, out)
        if error.result["gain"] < 0:
            log(f"the input sign is flipped (gain {error.result['gain']:+.4f}); "
                "check that VrefH and VrefL are not swapped")
        raise
    report(result, out)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the production gain trim to a bitstream file.")
    parser.add_argument("file", help="trim bitstream file")
    args = parser.parse_args(argv)
    try:
        result = trim_file(args.file)
    except measure.MeasurementError as error:
        log(f"error: {error}")
        return 1
    log(f"trim code {result['code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
