"""Production trim on transistors."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from . import fit, measure, record, sim

FILE_NAME = "trim_ramp.txt"


def setting(name, default, low, high):
    """An integer from the environment, within low..high."""
    text = os.environ.get(name, str(default))
    try:
        value = int(text)
    except ValueError:
        raise sim.BenchError(f"{name}={text} is not an integer") from None
    if not low <= value <= high:
        raise sim.BenchError(f"{name}={value} is outside {low}..{high}")
    return value


def trim_ramp(c):
    workers = setting("RAMP_WORKERS", 4, 1, fit.TRIM_STEPS)
    code = setting("TRIM_CODE", measure.TRIM_MID, 0, measure.TRIM_CODES - 1)
    # RAMP_STEPS cuts the run for a quick check of the bench; the fitter then
    # rejects the file as incomplete, so a cut run never yields a code.
    steps = setting("RAMP_STEPS", fit.TRIM_STEPS, 1, fit.TRIM_STEPS)
    sim.log(f"{steps} records of {record.RECORD} cycles at code {code}, {workers} side by side")

    # Record every duty
    with ThreadPoolExecutor(max_workers=workers) as pool:
        records = list(pool.map(lambda duty: sim.modulator_run(c, duty, code), range(steps)))

    # Write the bitstream
    path = c["dir"] / FILE_NAME
    fit.write_bitstream(path, [record["bits"] for record in records], record.RESET_CYCLES,
                        record.DISCARD, record.KEPT,
                        comments=(fit.TITLE, f"transistor records at trim code {code}, "
                                  f"corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}"))
    sim.log(f"wrote {path}")

    # Fit it as production would
    # On the ideal loop a 128-cycle sinc2 leaves e1 up to 0.65 % from g - 1
    # (0.01 % with 960 cycles), so compare this code with the ideal loop's
    # at the same record length, not with the production code.
    try:
        result = fit.trim_file(path, out=sys.stderr, code=code)
    except fit.OutOfTrimRange as error:
        print(f"gain_err_pct = {100 * error.result['gain_error']:.4f}")
        print(f"offset_pct = {100 * error.result['offset']:.4f}")
        raise
    print(f"gain_err_pct = {100 * result['gain_error']:.4f}")
    print(f"offset_pct = {100 * result['offset']:.4f}")
    print(f"trim_code = {result['code']}")


def main():
    try:
        trim_ramp(sim.corner())
    except (sim.BenchError, measure.MeasurementError) as error:
        sim.log(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
