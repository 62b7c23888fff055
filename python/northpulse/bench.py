"""Modulator benches run by the sign-off tool as commands."""

import argparse
import dataclasses
import io
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import fit, measure, model, params, sim
from .record import DISCARD, DUTY_HIGH, DUTY_LOW, KEPT, RECORD
from .sim import (A1, BALANCE_CYCLES, BALANCE_RESET, TIES_LOGGED, BenchError,
                  balance_deck, corner, drawn_value, log, modulator_run, phi1_sample_times,
                  read_wave, run_ngspice, segment_start)

# trim_bits takes each bit's weight from a difference of two balances, so
# 4-cycle ramps serve: on an 8-cycle run at tt, cutting each ramp to its first
# 4 cycles moved the worst weight from 0.073 to 0.082 steps.
WEIGHT_CYCLES = 4
MODEL_SEED = 1

# int1's summing nodes, the gates of its input pair
SUMMING_NODES = {"xp", "xn"}


def duty_pair(c, trim_code):
    """The 12/16 and 4/16 records, side by side.

    Each record is one ngspice process on one thread. Run together they keep
    the longest bench near the length of one record in a whole sign-off run.
    """
    with ThreadPoolExecutor(max_workers=2) as pool:
        high, low = pool.map(lambda duty: modulator_run(c, duty, trim_code), (DUTY_HIGH, DUTY_LOW))
    mean_high = measure.sinc2_mean(high["bits"], DISCARD, KEPT)
    mean_low = measure.sinc2_mean(low["bits"], DISCARD, KEPT)
    corrected_high = measure.state_corrected_mean(high["bits"], high["x1"], DISCARD, KEPT, A1)
    corrected_low = measure.state_corrected_mean(low["bits"], low["x1"], DISCARD, KEPT, A1)
    log(f"sinc2 means {mean_high:+.5f} (12/16), {mean_low:+.5f} (4/16)")
    return {
        "diff_err_pct": measure.duty_difference_error(mean_high, mean_low, DUTY_HIGH, DUTY_LOW),
        "corrected_err_pct": measure.duty_difference_error(corrected_high, corrected_low,
                                                           DUTY_HIGH, DUTY_LOW),
        "power_mw": 1e3 * (high["power"] + low["power"]) / 2,
        "drawn": (high["drawn"], low["drawn"]),
    }


def balance(c, codes, name="balance", cycles=BALANCE_CYCLES):
    """g - 1 and int1's offset at each code from +FS/d=+1 and -FS/d=-1 ramps of int1."""
    runs = [(code, polarity) for code in codes for polarity in (+1, -1)]
    wave = c["dir"] / f"{name}.txt"
    text = run_ngspice(c, name, balance_deck(c, runs, wave, cycles))
    time, (x1p, x1n) = read_wave(wave, 2)
    ramps = []
    for index in range(len(runs)):
        times = phi1_sample_times(segment_start(index, cycles) + BALANCE_RESET, cycles + 1)
        ramps.append((np.interp(times, time, x1p) - np.interp(times, time, x1n))
                     / (c["vrefh"] - c["vrefl"]))
    errors, offsets = {}, {}
    for k, code in enumerate(codes):
        errors[code] = measure.charge_balance_gain_error(ramps[2 * k], ramps[2 * k + 1], A1)
        offsets[code] = measure.charge_balance_offset(ramps[2 * k], ramps[2 * k + 1], A1)
        log(f"{name} code {code}: (Cs - Cdac) / Cdac(16) = {100 * errors[code]:+.4f} %, "
            f"offset {1e3 * offsets[code] * (c['vrefh'] - c['vrefl']):+.3f} mV")
    return {"errors": errors, "offsets": offsets, "drawn": drawn_value(text)}


def mod_typ(c):
    result = duty_pair(c, measure.TRIM_MID)
    print(f"diff_err_pct = {result['diff_err_pct']:.4f}")
    print(f"corrected_err_pct = {result['corrected_err_pct']:.4f}")
    print(f"power_mw = {result['power_mw']:.4f}")


def model_parameters(c, tag, probe=False, noise=True):
    """A model parameter set from short runs of the blocks at this corner and sample."""

    fields, extra = params.block_parameters(c, tag, BALANCE_CYCLES if probe else None, noise)
    log(f"{tag} parameters: {params.describe(fields)}")
    return model.Parameters(**fields), extra


def production(parameters, code, path, seed):
    """The production ramp on the model, written to a bitstream file and fitted."""

    steps = model.production_ramp(parameters, code, seed)
    fit.write_bitstream(path, [np.asarray(bits) for bits in steps], model.RAMP_RESET,
                        model.RAMP_DISCARD, model.RAMP_KEPT)
    report = io.StringIO()
    try:
        result = fit.trim_file(path, report, code)
    finally:
        for line in report.getvalue().splitlines():
            log(f"  {path.name}: {line}")
    return result


def mod_trim(c):

    # int1's charge balance within the probe run, the integrators held beside it
    parameters, extra = model_parameters(c, "model", probe=True)
    gain_error = extra["gain_error"]

    # Keep the exact parameter set for comparisons with the records
    (c["dir"] / "model_parameters.json").write_text(
        json.dumps(dataclasses.asdict(parameters), indent=1) + "\n")
    code = measure.trim_code(gain_error)
    log(f"charge balance {100 * gain_error:+.4f} %, trim code {code}")
    result = duty_pair(c, code)

    # The model's record pair at the same code, noiseless as the transistors are
    traces = {duty: model.Modulator(parameters, code).trace_pwm(duty, RECORD)
              for duty in (DUTY_HIGH, DUTY_LOW)}
    high, low = traces[DUTY_HIGH][0], traces[DUTY_LOW][0]
    model_error = measure.duty_difference_error(measure.sinc2_mean(high, DISCARD, KEPT),
                                                measure.sinc2_mean(low, DISCARD, KEPT),
                                                DUTY_HIGH, DUTY_LOW)
    model_corrected = measure.duty_difference_error(
        *(measure.state_corrected_mean(traces[duty][0], traces[duty][1], DISCARD, KEPT, A1)
          for duty in (DUTY_HIGH, DUTY_LOW)), DUTY_HIGH, DUTY_LOW)
    for duty, (bits, _, x2) in traces.items():
        closest = np.argsort(np.abs(x2[:RECORD]))[:TIES_LOGGED]
        log(f"model duty{duty}_code{code}: first decisions {''.join(map(str, bits[:12]))}, closest to "
            "the threshold: " + ", ".join(f"{index} at {1e3 * x2[index] * parameters.vref:+.2f} mV"
                                          for index in sorted(closest)))
    log(f"difference error {model_error:+.4f} % on the model, {result['diff_err_pct']:+.4f} % "
        f"on transistors; state-corrected {model_corrected:+.4f} % and "
        f"{result['corrected_err_pct']:+.4f} %")

    print(f"gain_err_pct = {100 * gain_error:.4f}")
    print(f"trim_code = {code}")
    print(f"diff_err_pct = {result['diff_err_pct']:.4f}")
    print(f"corrected_err_pct = {result['corrected_err_pct']:.4f}")
    print(f"model_diff_err_pct = {model_error:.4f}")
    # With an ideal difference of one full scale, the errors' difference is in % of full scale
    print(f"agree_pct = {model_error - result['diff_err_pct']:.4f}")
    print(f"model_corrected_err_pct = {model_corrected:.4f}")
    print(f"corrected_agree_pct = {model_corrected - result['corrected_err_pct']:.4f}")

    # Every parameter deck and both records draw int1's mismatch alike
    draws = dict(extra["draws"], **{f"duty{duty}": value
                                    for duty, value in zip((DUTY_HIGH, DUTY_LOW), result["drawn"])})
    reference = extra["draws"]["model_probe"]
    for name, value in draws.items():
        log(f"int1 drawn threshold shift in {name}: {1e6 * value:.3f} uV")
    print(f"draw_diff_uv = {1e6 * max(abs(value - reference) for value in draws.values()):.6f}")


def model_trim(c):
    """The production trim on the model at 1.2 V and 27 C, the gain error at the held condition.

    Both parameter sets come from the held integrators alone, which keeps the
    twelve supply and temperature points of every corner short. The probe's
    terms (settling, comparator offset, test-mode edge) and the OTA noise
    moved the fitted gain error by at most 0.006 % at tt, against a 0.25 % trim step.
    kT/C, which the capacitors give, stays in.
    """

    trim_c = params.at_conditions(c, params.TRIM_VDD, params.TRIM_TEMP, "trim")
    at_trim = (abs(c["vdd"] - params.TRIM_VDD) < 1e-9
               and abs(params.header_temp(c) - params.TRIM_TEMP) < 1e-9)
    if at_trim:
        log("the held condition is the trim condition, so one parameter set serves both")
        trim_set, _ = model_parameters(trim_c, "trim", noise=False)
        held_set = trim_set
    else:
        with ThreadPoolExecutor(max_workers=2) as pool:
            trim_run = pool.submit(model_parameters, trim_c, "trim", False, False)
            held_run = pool.submit(model_parameters, c, "held", False, False)
            trim_set, _ = trim_run.result()
            held_set, _ = held_run.result()

    trimmed = production(trim_set, measure.TRIM_MID, c["dir"] / "trim_ramp.txt", MODEL_SEED)
    code = trimmed["code"]
    log(f"production trim at {params.TRIM_VDD} V, {params.TRIM_TEMP:g} C: gain error "
        f"{100 * trimmed['gain_error']:+.4f} %, offset {100 * trimmed['offset']:+.4f} %, code {code}")
    held = production(held_set, code, c["dir"] / "held_ramp.txt", MODEL_SEED)
    log(f"held condition at code {code}: gain error {100 * held['gain_error']:+.4f} %")
    print(f"trim_gain_err_pct = {100 * trimmed['gain_error']:.4f}")
    print(f"trim_code = {code}")
    print(f"offset_pct = {100 * trimmed['offset']:.4f}")
    print(f"gain_err_pct = {100 * held['gain_error']:.4f}")


def model_sndr(c):
    """Peak in-band SNDR of the model with this corner's parameters, trimmed as in production."""

    parameters, _ = model_parameters(c, "model", probe=True)
    trimmed = production(parameters, measure.TRIM_MID, c["dir"] / "trim_ramp.txt", MODEL_SEED)
    code = trimmed["code"]
    log(f"production trim on the model: gain error {100 * trimmed['gain_error']:+.4f} %, code {code}")
    amplitudes = 10 ** (np.arange(-12.0, 0.1, 0.5) / 20)
    results = []
    for amplitude in amplitudes:
        value = model.sndr_db(parameters, amplitude, MODEL_SEED, code=code)
        log(f"SNDR {value:.2f} dB at {20 * np.log10(amplitude):+.1f} dBFS")
        results.append((value, float(amplitude)))
    peak, amplitude = max(results)

    # Keep the sweep and the spectrum at the peak for the datasheet
    np.savetxt(c["dir"] / "sndr_sweep.txt", [(20 * np.log10(level), value) for value, level in results],
               header="amplitude_dbfs sndr_db", fmt="%.4f")
    spectrum, _ = model.output_spectrum(parameters, amplitude, MODEL_SEED, code=code)
    scale = spectrum.max()
    frequency = np.arange(spectrum.size) * 20e6 / (2 * (spectrum.size - 1))
    np.savetxt(c["dir"] / "spectrum.txt", np.column_stack((frequency, 10 * np.log10(spectrum / scale + 1e-30))),
               header="frequency_hz power_db_relative_to_tone", fmt="%.6g")
    log("noise is an estimate: kT/C from the capacitors and OTA noise from .noise, drawn with seed "
        f"{MODEL_SEED}")
    print(f"sndr_db = {peak:.3f}")
    print(f"peak_dbfs = {20 * np.log10(amplitude):.2f}")
    print(f"trim_code = {code}")


def trim_bits(c):
    codes = [0, 1, 2, 4, 8, 16, 31]
    errors = measure.trim_bit_weights(balance(c, codes, cycles=WEIGHT_CYCLES)["errors"])
    steps = measure.code_steps(errors["weights"])
    log("adjacent-code steps from code 0: " + " ".join(f"{value:.3f}" for value in steps))
    log(f"worst step {steps[errors['step_below']]:.3f} steps, codes {errors['step_below']} to "
        f"{errors['step_below'] + 1}")
    for bit, weight in enumerate(errors["weights"]):
        print(f"bit{bit}_steps = {weight:.3f}")
    print(f"weight_err_steps = {errors['worst']:.3f}")
    print(f"step_err_steps = {errors['worst_step']:.3f}")


def int1_balance(c):
    result = balance(c, [measure.TRIM_MID])
    gain_error = result["errors"][measure.TRIM_MID]
    offset = result["offsets"][measure.TRIM_MID]
    print(f"gain_err_pct = {100 * gain_error:.4f}")
    print(f"trim_code = {measure.trim_code(gain_error)}")
    print(f"offset_mv = {1e3 * offset * (c['vrefh'] - c['vrefl']):.4f}")


def input_pair(body):
    """The first device of int1's input pair: two MOS on the summing nodes sharing a source.

    The gates are named, since the extracted int1 holds other matched pairs on an inner
    source node, such as the trim switches on dp.
    """
    ports = {port.lower() for port in body.split("\n", 1)[0].split()[2:]}
    devices = re.findall(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$",
                         body, re.M | re.I)
    by_source = {}
    for device in devices:
        name, drain, gate, source, bulk, kind, sizes = device
        if source.lower() not in ports:
            by_source.setdefault((source, kind, sizes), []).append(device)
    pairs = [group for group in by_source.values()
             if len(group) == 2 and {group[0][2].lower(), group[1][2].lower()} == SUMMING_NODES
             and group[0][1] != group[1][1]]
    if len(pairs) != 1:
        raise BenchError(f"int1's input pair is not unique ({len(pairs)} candidates)")
    return pairs[0][0]


def offset_netlist(c, millivolts):
    """A copy of the cell netlist with a source in series with one input gate of int1's OTA."""
    text = Path(c["netlist"]).read_text()
    body = re.search(r"^\.subckt int1 .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError("int1 is missing from the cell netlist")
    name, drain, gate, source, bulk, kind, sizes = input_pair(body.group(0))
    line = re.search(rf"^{re.escape(name)}\s.*$", body.group(0), re.M).group(0)
    shifted = (f"{name} {drain} {gate}_offset {source} {bulk} {kind} {sizes}\n"
               f"voffset_{name.lower()} {gate}_offset {gate} {millivolts}m")
    log(f"{millivolts} mV in series with the gate of int1's {name} ({gate})")
    path = c["dir"] / "cells_offset.spice"
    path.write_text(text.replace(body.group(0), body.group(0).replace(line, shifted, 1), 1))
    return dict(c, netlist=str(path))


def trim_offset(c):
    """Trim code with 3 mV on one of int1's input gates, beside the nominal code."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal, shifted = pool.map(lambda job: balance(*job),
                                    [(c, [measure.TRIM_MID], "balance"),
                                     (offset_netlist(c, 3), [measure.TRIM_MID], "balance_offset")])
    codes = []
    for label, result in (("nominal", nominal), ("offset", shifted)):
        gain_error = result["errors"][measure.TRIM_MID]
        codes.append(measure.trim_code(gain_error))
        print(f"{label}_gain_err_pct = {100 * gain_error:.4f}")
        print(f"{label}_offset_mv = "
              f"{1e3 * result['offsets'][measure.TRIM_MID] * (c['vrefh'] - c['vrefl']):.4f}")
    print(f"nominal_code = {codes[0]}")
    print(f"offset_code = {codes[1]}")
    print(f"code_shift = {abs(codes[1] - codes[0])}")


def mod_swing(c):
    """One record at duty 9/16, mid-code, for int1's peak swing."""
    result = modulator_run(c, 9, measure.TRIM_MID)
    print(f"x1_peak_mv = {1e3 * result['x1_peak']:.2f}")
    print(f"x1_wave_peak_mv = {1e3 * result['x1_wave_peak']:.2f}")


BENCHES = {"mod_typ": mod_typ, "mod_trim": mod_trim, "trim_bits": trim_bits,
           "model_trim": model_trim, "model_sndr": model_sndr,
           "int1_balance": int1_balance, "trim_offset": trim_offset, "mod_swing": mod_swing}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](corner())
    except (BenchError, measure.MeasurementError, ValueError) as error:
        log(f"error: {error}")
        return 1
    finally:
        log(sim.USAGE.summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
