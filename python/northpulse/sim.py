"""Simulation of the modulator's decks: sources, decks, ngspice runs and their waves."""

import os
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from .record import DISCARD, HIGH_NS, PERIOD_NS, RECORD, RESET_CYCLES

ROOT = Path(__file__).resolve().parents[2]
TOP = ROOT / "spice" / "northpulse.spice"
COSIM = ROOT / "build" / "cosim" / "pwm_gen_cosim.so"
KIT_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref"
             / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")

SUPPLY_RAMP_NS = 20.0
A1 = 0.1
BALANCE_CYCLES = 8
BALANCE_RESET = 2
# The power-up reset of a charge balance lasts this many cycles more than a record's. With the
# first segment at the records' release, it read 0.104 % high at ff_hot whatever its code.
BALANCE_WARMUP = 10
# A record's figure can hinge on one decision taken within a millivolt of the
# comparator's threshold, so each record logs its closest ones.
TIES_LOGGED = 4
TRIM_BITS = 5

# Charge tolerance of the step control. At the default 1e-14 a record took over an
# hour. 1e-12 moved x1 and x2 by under 0.05 mV in 12 cycles but stalled Newton on
# the nodes fed through a source resistance, so 3e-13 is used.
# abstol of 0.1 nA leaves 5e-18 C a cycle, against 0.43 pC of signal charge.
# trtol is raised from 7 to 10: on 40-cycle cuts at tt and ss_cold it kept every
# decision and moved x1 by under 0.02 mV across the record, with 11 % fewer Newton
# iterations. 15 moved x1 by 0.11 mV at ss_cold and 20 changed decisions at tt.
# KLU replaces Sparse on these transient decks only, since it breaks .noise. The 160-cycle
# records at tt kept every decision and x1 within 0.0003 mV, the probe and the trim_bits
# balance read the same figures, and up to a gear stop the same time points took 14 % less
# processor time.
OPTIONS = ".options method=gear reltol=1e-4 chgtol=3e-13 abstol=1e-10 trtol=10 klu"
# The d_cosim generator and its bridges make ngspice cut trtol to 1 for the whole
# circuit, which doubles the run time. xtrtol sets it back.
TRUNCATION = "set xtrtol=10"
FALLBACK = ".options method=trap reltol=1e-4 chgtol=1e-13 abstol=1e-10 klu"
FALLBACK_TRUNCATION = "set xtrtol=7"
STEP = "1n"

# Every node starts discharged (uic) and the supply ramps up, as at power-up; the
# operating point with the supply at zero did not always solve at ss_cold.
# rst covers the bias start-up after the supply ramp. It falls with the clock at
# the start of phi2, so the strobe is low and the first strobe after it sees
# x2 = -b2, never an exact zero.
RESET_RELEASE_NS = (RESET_CYCLES - 1) * PERIOD_NS + 25.0


# Nodes a record keeps: dout, int1's and int2's outputs, the comparator's strobe and latch
RECORD_NODES = ("v(dout)", "v(xnp.x1p)", "v(xnp.x1n)", "v(xnp.x2p)", "v(xnp.x2n)", "v(xnp.strobe)",
                "v(xnp.d)")


class BenchError(RuntimeError):
    """A simulation that gave no usable result."""


def log(message):
    print(f"[{os.environ.get('SIGNOFF_CORNER', 'local')}] {message}", file=sys.stderr, flush=True)


class Usage:
    """Processor time of the ngspice runs of one bench, from each child's rusage."""

    def __init__(self):
        self.lock = threading.Lock()
        self.seconds = 0.0
        self.runs = 0

    def add(self, seconds):
        with self.lock:
            self.seconds += seconds
            self.runs += 1

    def summary(self):
        own = resource.getrusage(resource.RUSAGE_SELF)
        return (f"processor time: {self.seconds / 60:.2f} min in {self.runs} ngspice runs, "
                f"{(own.ru_utime + own.ru_stime) / 60:.2f} min in the bench itself")


USAGE = Usage()


def ngspice(name, path, log_path, errors=None):
    """One batch run of ngspice; its exit code, with its processor time logged.

    The time is the user and system time of the child from os.wait4, since a
    clock shows wall time, which load on the machine stretches.
    """
    started = time.monotonic()
    with open(log_path, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=Path(path).parent, stdout=out,
                                   stderr=errors if errors else subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    USAGE.add(seconds)
    log(f"{name}: {seconds / 60:.2f} processor-min, {(time.monotonic() - started) / 60:.2f} min wall")
    return process.returncode


def corner():
    """Supply, references and files of the run, from the sign-off tool."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_VREFH", "SIGNOFF_VREFL")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by the sign-off tool: " + ", ".join(missing) + " unset")
    for path in (TOP, COSIM):
        if not path.is_file():
            raise BenchError(f"{path} is missing (run make netlist cosim)")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vrefh": float(os.environ["SIGNOFF_VREFH"]),
        "vrefl": float(os.environ["SIGNOFF_VREFL"]),
    }


def trim_levels(code):
    """Trim bits of a code, LSB first."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise BenchError(f"trim code {code} outside 0..31")
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


def balance_top():
    """The top with d cut from the comparator and brought out as a port.

    Only the phases cell's d input moves, so every cell keeps its place in
    the instance order and draws the same mismatch as in the judged deck.
    """
    text = TOP.read_text()
    text, count = re.subn(r"^\.subckt northpulse (.*)$", r".subckt northpulse_balance \1 dforce",
                          text, flags=re.M)
    text, moved = re.subn(r"^(xphases vdd vss clk) d ", r"\1 dforce ", text, flags=re.M)
    text = re.sub(r"^\.ends northpulse\s*$", ".ends northpulse_balance", text, flags=re.M)
    if count != 1 or moved != 1:
        raise BenchError("the top's subcircuit or phases line no longer matches the balance bench")
    return text


def common_sources(c, reset, trims):
    """Supply, references, inputs, clock, reset and trim through real source impedance.

    reset and trims are the sources' values: a level or a PWL, one a trim bit.
    """
    vcm = (c["vrefh"] + c["vrefl"]) / 2
    vdd = c["vdd"]
    lines = [
        "* Supply ramps up under reset, references and inputs through their source impedance",
        "* The supply is stiff: through 0.5 ohm Newton stalled on vdd at ss_cold.",
        f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP_NS}n {vdd})",
        "vground vss 0 0",
        f"vrefh_source refh_source 0 {c['vrefh']}",
        "rrefh refh_source vrefh 20",
        f"vrefl_source refl_source 0 {c['vrefl']}",
        "rrefl refl_source vrefl 20",
        f"vinp_source inp_source 0 {vcm}",
        "rinp inp_source vinp 20",
        f"vinn_source inn_source 0 {vcm}",
        "rinn inn_source vinn 20",
        "",
        "* Clock with 100 ps edges, reset released at the start of phi2, test mode on",
        f"vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {HIGH_NS}n {PERIOD_NS}n)",
        "rclock clock_source clk 50",
        f"vreset reset_source 0 {reset}",
        "rreset reset_source rst 50",
        f"vtest test_source 0 {vdd}",
        "rtest test_source test_en 1k",
    ]
    for bit, trim in enumerate(trims):
        lines += [f"vtrim{bit} trim{bit}_source 0 {trim}",
                  f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
    return lines


def release_reset(vdd):
    """Reset held from power-up and released once, at the start of phi2."""
    return f"pwl(0 {vdd} {RESET_RELEASE_NS}n {vdd} {RESET_RELEASE_NS + 0.1}n 0)"


def modulator_deck(c, duty, trim_code, wave):
    """Whole modulator, pwm_gen co-simulated, one 160-cycle record."""
    vdd = c["vdd"]
    stop_ns = (RESET_CYCLES + RECORD + 1) * PERIOD_NS
    start_ns = (RESET_CYCLES + DISCARD) * PERIOD_NS
    end_ns = (RESET_CYCLES + RECORD) * PERIOD_NS
    duty_bits = [(duty >> bit) & 1 for bit in (3, 2, 1, 0)]
    lines = [
        f"* north-pulse modulator, duty {duty}/16, trim code {trim_code}",
        f".include {c['header']}",
        f".include {c['netlist']}",
        f".include {TOP}",
        OPTIONS,
        "",
        *common_sources(c, release_reset(vdd), [vdd * level for level in trim_levels(trim_code)]),
        "",
        "* Modulator, first in the deck so mismatch draws start with it",
        "xnp vdd vss vinp vinn vrefh vrefl clk pwm test_en rst trim0 trim1 trim2 trim3 trim4 dout northpulse",
        "",
        "* Output load",
        "xload dout_load dout vdd vss sg13g2_inv_1",
        "",
        "* PWM generator, co-simulated, with its output cell",
    ]
    for bit, level in zip((3, 2, 1, 0), duty_bits):
        lines.append(f"vduty{bit} duty{bit} 0 {vdd * level}")
    lines += [
        "abridge [clk rst duty3 duty2 duty1 duty0] [dclk drst dduty3 dduty2 dduty1 dduty0] logic_in",
        f".model logic_in adc_bridge in_low={0.4 * vdd:.4f} in_high={0.6 * vdd:.4f} "
        "rise_delay=10p fall_delay=10p",
        "agenerator [dclk drst dduty3 dduty2 dduty1 dduty0] [dpwm] pwm_generator",
        f".model pwm_generator d_cosim simulation=\"{COSIM}\"",
        "adriver [dpwm] [pwm_logic] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        "xpwm pwm pwm_logic vdd vss sg13g2_buf_1",
        "",
        ".control",
        f"save {' '.join(RECORD_NODES)} i(vsupply) i(vrefh_source) i(vrefl_source)",
        TRUNCATION,
        f"tran {STEP} {stop_ns}n uic",
        f"meas tran isupply avg i(vsupply) from={start_ns}n to={end_ns}n",
        f"meas tran irefh avg i(vrefh_source) from={start_ns}n to={end_ns}n",
        f"meas tran irefl avg i(vrefl_source) from={start_ns}n to={end_ns}n",
        f"wrdata {wave} {' '.join(RECORD_NODES)}",
        f"print {drawn_probe(c['netlist'])}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pwl(levels, first, length, vdd):
    """PWL source text: one level a segment, switched 2 ns into the segment's first cycle."""
    points = [f"0 {vdd * levels[0]}"]
    for index in range(1, len(levels)):
        edge = (first + index * length) * PERIOD_NS + 2.0
        points += [f"{edge}n {vdd * levels[index - 1]}", f"{edge + 0.1}n {vdd * levels[index]}"]
    return "pwl(" + " ".join(points) + ")"


def segment_start(index, cycles=BALANCE_CYCLES):
    """First cycle of a balance segment: two reset cycles, the ramp, one cycle to read it."""
    return RESET_CYCLES + BALANCE_WARMUP - BALANCE_RESET + index * (BALANCE_RESET + cycles + 1)


def balance_release_ns():
    """End of the power-up reset of a balance run, at the start of phi2 in its first segment."""
    return (segment_start(0) + BALANCE_RESET - 1) * PERIOD_NS + 25.0


def balance_deck(c, runs, wave, cycles=BALANCE_CYCLES):
    """int1 charge balance with d forced, every run a segment of one transient.

    Each segment opens with a two-cycle integrator reset, as the production
    trim does. One transient keeps one mismatch draw and one bias start-up.
    """
    vdd = c["vdd"]
    length = BALANCE_RESET + cycles + 1
    first = segment_start(0, cycles)
    stop_ns = segment_start(len(runs), cycles) * PERIOD_NS
    polarity = [1 if sign > 0 else 0 for _, sign in runs]
    trims = [pwl([trim_levels(code)[bit] for code, _ in runs], first, length, vdd)
             for bit in range(TRIM_BITS)]
    release = balance_release_ns()
    reset_points = [f"0 {vdd}", f"{release}n {vdd}", f"{release + 0.1}n 0"]
    for index in range(1, len(runs)):
        rise = segment_start(index, cycles) * PERIOD_NS + 2.0
        fall = (segment_start(index, cycles) + BALANCE_RESET - 1) * PERIOD_NS + 25.0
        reset_points += [f"{rise}n 0", f"{rise + 0.1}n {vdd}", f"{fall}n {vdd}", f"{fall + 0.1}n 0"]
    lines = [
        "* north-pulse first-integrator charge balance",
        f".include {c['header']}",
        f".include {c['netlist']}",
        OPTIONS,
        "",
        balance_top(),
        "",
        *common_sources(c, f"pwl({' '.join(reset_points)})", trims),
        f"vpwm pwm_source 0 {pwl(polarity, first, length, vdd)}",
        "rpwm pwm_source pwm 50",
        f"vd d_source 0 {pwl(polarity, first, length, vdd)}",
        "rd d_source dforce 50",
        "",
        "* Modulator with d forced, first in the deck like the judged one",
        "xnp vdd vss vinp vinn vrefh vrefl clk pwm test_en rst trim0 trim1 trim2 trim3 trim4 dout dforce"
        " northpulse_balance",
        "xload dout_load dout vdd vss sg13g2_inv_1",
        "",
        ".control",
        "save v(xnp.x1p) v(xnp.x1n)",
        TRUNCATION,
        f"tran {STEP} {stop_ns}n uic",
        f"wrdata {wave} v(xnp.x1p) v(xnp.x1n)",
        f"print {drawn_probe(c['netlist'])}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def kit_cells(deck, netlist):
    """Kit standard cells that the deck uses and the cell netlist lacks."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    defined |= set(re.findall(r"^\.subckt\s+(\S+)", deck, re.M | re.I))
    used = set(re.findall(r"^x\S*\s.*?\s(sg13g2_\w+)\s*$", deck, re.M | re.I))
    wanted = sorted(used - defined)
    if not wanted:
        return ""
    library = KIT_CELLS.read_text()
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", library, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"kit cell {name} not found in {KIT_CELLS}")
        blocks.append(match.group(0))
    return "* Kit cells used above the leaf cells\n" + "\n".join(blocks) + "\n"


def drawn_probe(netlist):
    """ngspice name of the drawn threshold shift of int1's first NMOS."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt int1 .*?^\.ends", text, re.M | re.S | re.I)
    device = body and re.search(r"^(x\S+)\s.*\ssg13_lv_nmos\s", body.group(0), re.M | re.I)
    if not device:
        raise BenchError("no NMOS found in int1 to probe its mismatch draw")
    return f"@n.xnp.xint1.{device.group(1).lower()}.nsg13_lv_nmos[delvto]"


def drawn_value(text):
    match = re.search(r"^@n\.xnp\.xint1\.\S+\[delvto\]\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not match:
        raise BenchError("the drawn threshold shift of int1 is missing from the log")
    return float(match.group(1))


def run_ngspice(c, name, deck):
    """Run one deck on one thread; any ngspice error fails the bench.

    A run that stops with "Timestep too small" is run once more with the
    trapezoidal method, a tighter charge tolerance and the truncation factor
    checked against trtol = 1, and the log says so.
    """
    top = TOP.read_text() if f".include {TOP}" in deck else ""
    deck = deck.replace(".control", kit_cells(top + deck, c["netlist"]) + ".control", 1)
    if deck.count(OPTIONS) != 1 or deck.count(TRUNCATION) != 1:
        raise BenchError(f"{name}: the deck's options are not the ones the fallback replaces")
    fallback = deck.replace(OPTIONS, FALLBACK).replace(TRUNCATION, FALLBACK_TRUNCATION)
    for attempt, text in enumerate((deck, fallback)):
        path = c["dir"] / f"{name}.sp"
        path.write_text(text)
        log_path = c["dir"] / f"{name}.log"
        log(f"simulating {name}" + (f" again with '{FALLBACK}' and '{FALLBACK_TRUNCATION}'"
                                    if attempt else ""))
        returncode = ngspice(name, path, log_path)
        output = log_path.read_text(errors="replace")
        problems = [line for line in output.splitlines()
                    if re.search(r"^(Error|.*fatal|.*Timestep too small|.*doAnalyses)", line, re.I)]
        if returncode == 0 and not problems:
            return output
        stalled = any("Timestep too small" in line for line in problems)
        if not stalled or attempt:
            break
        (c["dir"] / f"{name}.gear.log").write_text(output)

        # Keep what the stalled run wrote for comparison with the rerun
        for wave in re.findall(r"^wrdata (\S+)", text, re.M):
            if Path(wave).is_file():
                Path(wave).rename(Path(wave).with_suffix(".gear.txt"))
        log(f"{name}: ngspice stopped with timestep too small under gear")
    raise BenchError(f"{name}: ngspice failed ({returncode}); see {log_path}: "
                     + "; ".join(problems[:3]))


def measured(text, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not match:
        raise BenchError(f"measure {name} missing from the log")
    return float(match.group(1))


def read_wave(path, columns):
    """Time and signal columns of an ngspice wrdata file."""
    if not Path(path).is_file():
        raise BenchError(f"{path} was not written")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise BenchError(f"{path} holds no usable waveform")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def phi1_sample_times(first_cycle, count):
    return (first_cycle + np.arange(count)) * PERIOD_NS * 1e-9 + 20e-9


def modulator_run(c, duty, trim_code):
    """One 160-cycle record: bits, x1 at each phi1 and power."""
    tag = f"duty{duty}_code{trim_code}"
    wave = c["dir"] / f"{tag}.txt"
    text = run_ngspice(c, tag, modulator_deck(c, duty, trim_code, wave))
    time, (dout, x1p, x1n, x2p, x2n, *_) = read_wave(wave, len(RECORD_NODES))
    decision_times = (RESET_CYCLES + np.arange(RECORD)) * PERIOD_NS * 1e-9 + 40e-9
    levels = np.interp(decision_times, time, dout)
    if np.any(np.abs(levels - c["vdd"] / 2) < 0.2 * c["vdd"]):
        raise BenchError(f"{tag}: dout is not at a logic level at every decision")
    bits = (levels > c["vdd"] / 2).astype(int)
    x1_times = phi1_sample_times(RESET_CYCLES, RECORD + 1)
    x1 = (np.interp(x1_times, time, x1p) - np.interp(x1_times, time, x1n)) / (c["vrefh"] - c["vrefl"])

    # x2 1 ns before each strobe, the comparator's input as it decides
    strobe_times = (RESET_CYCLES + np.arange(RECORD)) * PERIOD_NS * 1e-9 - 1e-9
    x2 = (np.interp(strobe_times, time, x2p) - np.interp(strobe_times, time, x2n)) / (c["vrefh"] - c["vrefl"])
    closest = np.argsort(np.abs(x2))[:TIES_LOGGED]
    power = (-measured(text, "isupply") * c["vdd"]
             - measured(text, "irefh") * c["vrefh"] - measured(text, "irefl") * c["vrefl"])
    running = time > RESET_RELEASE_NS * 1e-9
    wave_peak = float(np.max(np.abs(x1p[running] - x1n[running])))
    sampled_peak = float(np.max(np.abs(x1))) * (c["vrefh"] - c["vrefl"])
    log(f"{tag}: first decisions {''.join(map(str, bits[:12]))}, power {1e3 * power:.3f} mW, "
        f"x1 peak {1e3 * sampled_peak:.1f} mV at phi1, {1e3 * wave_peak:.1f} mV anywhere")
    log(f"{tag}: decisions closest to the threshold: "
        + ", ".join(f"{index} at {1e3 * x2[index] * (c['vrefh'] - c['vrefl']):+.2f} mV"
                    for index in sorted(closest)))
    return {"bits": bits, "x1": x1, "x2": x2, "power": power, "drawn": drawn_value(text),
            "x1_peak": sampled_peak, "x1_wave_peak": wave_peak}
