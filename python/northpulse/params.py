"""Model parameters from short runs of the blocks."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, sim
from .record import HIGH_NS, PERIOD_NS
from .sim import BenchError, log

BOLTZMANN = 1.380649e-23

# Held levels of the integrators' outputs, volts a side (differential twice that)
HOLD_LEVELS = (0.1, 0.3, 0.4, 0.45)
# The loop's typical int1 output in the records lies within about 0.25 V differential,
# so the model's DC gain is taken there.
GAIN_LEVEL = 0.1
# The clip is where the gain has fallen 20 dB below its value at zero output.
CLIP_DROP = 0.1

# Conditions of the production trim
TRIM_VDD = 1.2
TRIM_TEMP = 27.0

# Comparator input ramp of the probe run, volts differential
RAMP_SPAN = 0.012

# The step of the probe run: int1's phi2 held this long, so the step reaches its settled value
STEP_HOLD_NS = 150.0

PHI2_CONTROLS = {"p1": 0, "p1b": 1, "p1d": 0, "p1db": 1, "p2": 1, "p2b": 0, "p2d": 1, "p2db": 0,
                 "dacp": 1, "dacpb": 0, "dacn": 0, "dacnb": 1, "rst": 0}


def at_conditions(c, vdd, temp, tag):
    """The run's header with its own supply and temperature, process and passives kept."""
    text = Path(c["header"]).read_text()
    text, temps = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M)
    text, vdds = re.subn(r"^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text, flags=re.M)
    if temps != 1 or vdds != 1:
        raise BenchError("the header's .temp or .param vdd line is not where the trim set expects it")
    path = c["dir"] / f"header_{tag}.spice"
    path.write_text(text)
    return dict(c, header=str(path), vdd=vdd, temp=temp)


def header_temp(c):
    match = re.search(r"^\.temp\s+(\S+)", Path(c["header"]).read_text(), re.M)
    if not match:
        raise BenchError("the header sets no temperature")
    return float(match.group(1))


def variant_top(name, rewire):
    """The top with some instances' nets renamed and brought out as ports.

    Only connections change, so every instance keeps its place and draws the
    same mismatch as in the judged deck.
    """
    text = sim.TOP.read_text()
    text = re.sub(r"\n\+", " ", text)
    lines = text.splitlines()
    added = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() not in rewire:
            continue
        mapping = rewire[words[0].lower()]
        nets = [mapping.get(word, word) if "=" not in word else word for word in words[1:-1]]
        missing = set(mapping) - set(words[1:-1])
        if missing:
            raise BenchError(f"{words[0]} has no nets {sorted(missing)} in the top")
        lines[index] = " ".join([words[0], *nets, words[-1]])
        added += [net for net in mapping.values() if net not in added]
    found = {line.split()[0].lower() for line in lines if line.strip()}
    if set(rewire) - found:
        raise BenchError(f"instances {sorted(set(rewire) - found)} are not in the top")
    text = "\n".join(lines) + "\n"
    text, count = re.subn(r"^\.subckt northpulse (.*)$", rf".subckt {name} \1 {' '.join(added)}",
                          text, flags=re.M)
    text, ends = re.subn(r"^\.ends northpulse\s*$", f".ends {name}", text, flags=re.M)
    if count != 1 or ends != 1:
        raise BenchError("the top's subcircuit lines no longer match")
    return text, added


def run_deck(c, name, deck):
    """Run one deck on one thread; an ngspice error fails the sim.

    A transient deck that stops with "Timestep too small" under gear runs once
    more with the modulator benches' trapezoidal fallback, as they do.
    """
    top = sim.TOP.read_text() if f".include {sim.TOP}" in deck else ""
    deck = deck.replace(".control", sim.kit_cells(top + deck, c["netlist"]) + ".control", 1)
    attempts = [deck]
    if deck.count(sim.OPTIONS) == 1 and deck.count(sim.TRUNCATION) == 1:
        attempts.append(deck.replace(sim.OPTIONS, sim.FALLBACK)
                        .replace(sim.TRUNCATION, sim.FALLBACK_TRUNCATION))
    for attempt, text in enumerate(attempts):
        path = c["dir"] / f"{name}.sp"
        path.write_text(text)
        log_path = c["dir"] / f"{name}.log"
        log(f"simulating {name}" + (f" again with '{sim.FALLBACK}'" if attempt else ""))

        # Keep ngspice's notes on stderr apart, so that they never split a printed line
        error_path = c["dir"] / f"{name}.stderr"
        with open(error_path, "w") as errors:
            returncode = sim.ngspice(name, path, log_path, errors)
        output = log_path.read_text(errors="replace")
        notes = error_path.read_text(errors="replace")
        problems = [line for line in (output + notes).splitlines()
                    if re.search(r"^(Error|.*fatal|.*Timestep too small|.*doAnalyses)", line, re.I)]
        if returncode == 0 and not problems:
            return output
        stalled = any("Timestep too small" in line for line in problems)
        if not stalled or attempt == len(attempts) - 1:
            break
        (c["dir"] / f"{name}.gear.log").write_text(output + notes)
        log(f"{name}: ngspice stopped with timestep too small under gear")
    raise BenchError(f"{name}: ngspice failed ({returncode}); see {log_path}: "
                     + "; ".join(problems[:3]))


def printed(text, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
    if not match:
        raise BenchError(f"{name} missing from the log")
    return float(match.group(1))


def cell_body(netlist, cell):
    text = Path(netlist).read_text()
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", re.sub(r"\n\+", " ", text), re.M | re.S | re.I)
    if not body:
        raise BenchError(f"{cell} is missing from the cell netlist")
    return body.group(0)


SUMMING = {"p": ("tp", "xp"), "n": ("tn", "xn")}


def capacitor_roles(body):
    """Capacitors on each half's summing side, by the net at their other end.

    Returns (ngspice path of the capacitance, role, half) for every capacitor
    with one end on tp/xp or tn/xn: Cs to the sampling plate, Cdac to the DAC
    plate, a trim bit to its unit plate, Ci to the output, the rest parasitic.
    """
    roles = []
    for line in body.splitlines()[1:]:
        words = line.split()
        if len(words) < 3:
            continue
        name = words[0].lower()
        if name.startswith("x") and len(words) > 3 and words[3].lower() in ("cap_cmim", "cparasitic"):
            path = f"{name}.c1"
        elif name.startswith("c"):
            path = name
        else:
            continue
        nets = [words[1].lower(), words[2].lower()]
        for half, summing in SUMMING.items():
            inside = [net for net in nets if net in summing]
            if len(inside) != 1:
                continue
            other = nets[1 - nets.index(inside[0])]
            side = half
            if other == f"b{side}":
                role = "cs"
            elif other == f"d{side}":
                role = "cdac"
            elif re.fullmatch(rf"u{side}[0-4]", other):
                role = f"bit{other[-1]}"
            elif other == f"out{side}":
                role = "ci"
            else:
                role = "cp"
            roles.append((path, role, half))
    return roles


def gate_devices(body, nets):
    """MOS devices whose gate is one of the nets, as ngspice paths of their model instance."""
    devices = []
    for line in body.splitlines()[1:]:
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[2].lower() in nets \
                and re.fullmatch(r"sg13_lv_[np]mos", words[5].lower()):
            model = "nsg13_lv_nmos" if words[5].lower().endswith("nmos") else "psg13_lv_pmos"
            devices.append(f"{words[0].lower()}.{model}")
    return devices


def amplifier_deck(c, roles, gates, files, noise=True):
    """Copies of both integrators held in phi2 with d = +1 at code 16, one a level.

    DC fixtures hold each output at its level and the CMFB node at its charge
    balance, as in the gain sim. The top comes first, unpowered, so that the
    capacitors read from it carry the judged deck's mismatch draws.
    """
    vdd = c["vdd"]
    lines = [
        "* north-pulse integrators held in phi2: gain, clip, noise and capacitors",
        f".include {c['header']}",
        f".include {c['netlist']}",
        f".include {sim.TOP}",
        "",
        "* The top, unpowered, for its capacitors and its mismatch draws",
        "xnp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 idle_dout northpulse",
        "",
        "* Supplies and references",
        f"vsupply vdd 0 {vdd}",
        f"erh vrefh_dc 0 vdd 0 {c['vrefh'] / vdd:.6f}",
        "vrefh_ac vrefh vrefh_dc dc 0 ac 0",
        f"erl vrefl 0 vdd 0 {c['vrefl'] / vdd:.6f}",
        "ein vin 0 vdd 0 0.5",
        "",
        "* Differential drive of the summing nodes, int1 and int2 apart",
        "vac1 ac1p 0 dc 0 ac 0.5",
        "eac1 ac1n 0 ac1p 0 -1",
        "vac2 ac2p 0 dc 0 ac 0.5",
        "eac2 ac2n 0 ac2p 0 -1",
    ]
    controls = "0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0"
    nodesets = []
    copies = [("a", index, "int1", level) for index, level in enumerate(HOLD_LEVELS)]
    copies.append(("b", 0, "int2", GAIN_LEVEL))
    for tag, index, cell, level in copies:
            ports = f"{controls} 0 0 0 0 vdd" if cell == "int1" else controls
            name = f"x{tag}{index}"
            drive = "1" if cell == "int1" else "2"
            out_p, out_n = f"{tag}{index}p", f"{tag}{index}n"
            bias = (f"x{tag}bias{index} vdd 0 {tag}ib{index} {tag}idle{index} bias" if cell == "int1"
                    else f"x{tag}bias{index} vdd 0 {tag}idle{index} {tag}ib{index} bias")
            lines += [
                "",
                f"* {cell} held at {2 * level:g} V differential, its own bias cell",
                bias,
                f"x{tag}load{index} {tag}idle{index} {tag}idle{index} vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1",
                f"{name} vdd 0 vin vin vrefh vrefl {ports} {tag}ib{index} {out_p} {out_n} {cell}",
                f"e{tag}{index}p {out_p} {tag}{index}sp vdd 0 {level / vdd - 1 / 6:.6f}",
                f"e{tag}{index}n {tag}{index}sn {out_n} vdd 0 {level / vdd + 1 / 6:.6f}",
                f"l{tag}{index}p {tag}{index}sp {name}.xp 1g",
                f"l{tag}{index}n {tag}{index}sn {name}.xn 1g",
                f"b{tag}{index}cm {tag}{index}cm 0 v=max(0, min(0.8, v({name}.vbn)"
                f"+20*(0.5*(v({out_p})+v({out_n}))-v({name}.vcm))))",
                f"l{tag}{index}cm {tag}{index}cm {name}.vcmfb 1g",
                f"l{tag}{index}lp {out_p} {name}.lp 1g",
                f"l{tag}{index}ln {out_n} {name}.ln 1g",
                f"c{tag}{index}p ac{drive}p {name}.xp 1",
                f"c{tag}{index}n ac{drive}n {name}.xn 1",
                f"xw{tag}{index}p {out_p} 0 cparasitic c=5f",
                f"xw{tag}{index}n {out_n} 0 cparasitic c=5f",
            ]
            nodesets.append(f".nodeset v({out_p})={{vdd/2+{level}}} v({out_n})={{vdd/2-{level}}} "
                            f"v({name}.xp)={{{'2*vdd/3' if cell == 'int1' else 'vdd/2'}}} "
                            f"v({name}.xn)={{{'2*vdd/3' if cell == 'int1' else 'vdd/2'}}}")
    held = " ".join(f"held_{tag}{index}" for tag, index, _, _ in copies)
    levels = [f"let held_{tag}{index} = v({tag}{index}p) - v({tag}{index}n)" for tag, index, _, _ in copies]
    gains = [f"let gain_{tag}{index} = mag((v({tag}{index}p) - v({tag}{index}n)) "
             f"/ (v(x{tag}{index}.xp) - v(x{tag}{index}.xn)))" for tag, index, _, _ in copies]
    gains.append("print " + " ".join(f"gain_{tag}{index}[0]" for tag, index, _, _ in copies))
    values = " ".join(f"@c.xnp.{cell}.{path}[capacitance]"
                      for cell, items in roles.items() for path, _, _ in items)
    level = HOLD_LEVELS.index(GAIN_LEVEL)
    lines += [
        "",
        *nodesets,
        "",
        ".control",
        "option keepopinfo",
        "",
        "* Gain of every copy, swept for the loop's bandwidth",
        "ac dec 10 1 1g",
        "set ac_plot = $curplot",
        *gains,
        f"wrdata {files['gain']} gain_a{level} gain_b0",
        f"let phase1 = 180 / pi * cph((v(a{level}p) - v(a{level}n)) / (v(xa{level}.xp) - v(xa{level}.xn)))",
        "let phase2 = 180 / pi * cph((v(b0p) - v(b0n)) / (v(xb0.xp) - v(xb0.xn)))",
        f"wrdata {files['phase']} phase1 phase2",
        f"print {values}",
        "print " + " ".join(f"@n.xa{level}.{device}[cgg]" for device in gates["int1"]),
        "print " + " ".join(f"@n.xb0.{device}[cgg]" for device in gates["int2"]),
        f"print {sim.drawn_probe(c['netlist'])}",
        "",
        "* Held levels, from the operating point that the AC analysis kept",
        "set prev = none",
        "set op_plot = none",
        "foreach plot_name $plots",
        "  strcmp same $plot_name $ac_plot",
        "  if $same = 0",
        "    set op_plot = $prev",
        "  end",
        "  set prev = $plot_name",
        "end",
        "setplot $op_plot",
        *levels,
        f"print {held}",
        "setplot $ac_plot",
        "",
    ]
    if noise:
        lines += [
            "* Output noise of the copies at the model's level",
            f"noise v(a{level}p, a{level}n) vac1 dec 10 1k 1g",
            "setplot previous",
            f"wrdata {files['noise1']} onoise_spectrum",
            "noise v(b0p, b0n) vac2 dec 10 1k 1g",
            "setplot previous",
            f"wrdata {files['noise2']} onoise_spectrum",
            "",
            "* Closed loop: the summing nodes let go, a reference step through Cdac",
            f"alter ca{level}p 1e-21",
            f"alter ca{level}n 1e-21",
            "alter cb0p 1e-21",
            "alter cb0n 1e-21",
            "alter vac1 ac 0",
            "alter vac2 ac 0",
            "alter vrefh_ac ac 1",
            "ac dec 20 1k 10g",
            f"let closed1 = mag(v(a{level}p) - v(a{level}n))",
            "let closed2 = mag(v(b0p) - v(b0n))",
            f"wrdata {files['closed']} closed1 closed2",
        ]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edges_pwl(levels, first, length, vdd, delay_ns):
    """PWL of one level a segment, switched delay_ns into each segment's first cycle."""
    points = [f"0 {vdd * levels[0]}"]
    for index in range(1, len(levels)):
        edge = (first + index * length) * PERIOD_NS + delay_ns
        points += [f"{edge:.3f}n {vdd * levels[index - 1]}", f"{edge + 0.1:.3f}n {vdd * levels[index]}"]
    return "pwl(" + " ".join(points) + ")"


class ProbePlan:
    """Timing of the probe run: two balance segments, then one step with a long phi2."""

    def __init__(self, cycles):
        self.cycles = cycles
        self.length = sim.BALANCE_RESET + cycles + 1
        self.starts = [sim.segment_start(index, cycles) for index in range(3)]
        self.step_cycle = self.starts[2] + sim.BALANCE_RESET - 1
        self.step_fall_ns = self.step_cycle * PERIOD_NS + HIGH_NS + 0.1
        self.stop_ns = self.step_fall_ns + STEP_HOLD_NS + 10.0

    def reset_windows(self):
        """(rise, fall) of reset in ns: from power-up, then two cycles a segment."""
        windows = [(0.0, sim.balance_release_ns())]
        for start in self.starts[1:]:
            windows.append((start * PERIOD_NS + 2.0,
                            (start + sim.BALANCE_RESET - 1) * PERIOD_NS + 25.0))
        return windows

    def decision_cycles(self):
        """Cycles whose strobe and read-out both fall outside reset, in the balance segments."""
        cycles = []
        for cycle in range(self.starts[0], self.starts[2]):
            times = (cycle * PERIOD_NS, cycle * PERIOD_NS + 40.0)
            if all(not rise <= moment <= fall for rise, fall in self.reset_windows() for moment in times):
                cycles.append(cycle)
        return cycles

    def ramp(self):
        """Comparator input at each decision: up across the first segment, down across the second.

        The down ramp sits half a step off the up ramp, so the mean of the two
        crossings resolves half a step.
        """
        cycles = self.decision_cycles()
        up = [cycle for cycle in cycles if cycle < self.starts[1]]
        down = [cycle for cycle in cycles if cycle >= self.starts[1]]
        step = 2 * RAMP_SPAN / (len(up) - 1)
        levels = dict(zip(up, np.linspace(-RAMP_SPAN, RAMP_SPAN, len(up))))
        levels.update(zip(down, np.linspace(RAMP_SPAN, -RAMP_SPAN, len(down)) - step / 2))
        return up, down, levels, step


def probe_deck(c, plan, wave):
    """The top with d forced and the comparator's inputs cut from int2.

    int1 runs a two-polarity charge balance at code 16, then one full-scale
    step (+FS sampled, d = -1) whose phi2 is held long enough to settle. The
    comparator sees a staircase about int2's output common mode, up during the
    first segment and down during the second. The test-mode input switches
    0.3 ns after the clock edge that opens phi1, as pwm_gen's output does.
    """
    top, ports = variant_top("northpulse_probe", {"xphases": {"d": "dforce"},
                                                  "xcomparator": {"x2p": "cmp_p", "x2n": "cmp_n"}})
    vdd = c["vdd"]
    first = plan.starts[0]
    pwm_levels = [1, 0, 1]
    d_levels = [1, 0, 0]
    trims = [vdd * level for level in sim.trim_levels(measure.TRIM_MID)]
    reset_points = []
    for rise, fall in plan.reset_windows():
        reset_points += ([f"0 {vdd}"] if rise == 0 else [f"{rise:.3f}n 0", f"{rise + 0.1:.3f}n {vdd}"])
        reset_points += [f"{fall:.3f}n {vdd}", f"{fall + 0.1:.3f}n 0"]

    # Clock: 50 ns periods up to the step's phi2, which lasts STEP_HOLD_NS
    clock = ["0 0", f"0.1n {vdd}"]
    for cycle in range(plan.step_cycle + 1):
        fall = cycle * PERIOD_NS + HIGH_NS
        clock += [f"{fall + 0.1:.3f}n {vdd}", f"{fall + 0.2:.3f}n 0"]
        if cycle < plan.step_cycle:
            rise = (cycle + 1) * PERIOD_NS
            clock += [f"{rise:.3f}n 0", f"{rise + 0.1:.3f}n {vdd}"]

    # Comparator staircase, changed mid-cycle so each strobe sees a settled level
    _, _, levels, _ = plan.ramp()
    stairs = ["0 0"]
    for cycle, level in sorted(levels.items()):
        change = (cycle - 1) * PERIOD_NS + 25.0
        stairs += [f"{change}n {stairs[-1].split()[1]}", f"{change + 0.1}n {level:.6f}"]

    lines = [
        "* north-pulse probe: int1 balance and step, comparator threshold, test-mode edge",
        f".include {c['header']}",
        f".include {c['netlist']}",
        sim.OPTIONS,
        "",
        top,
        "",
        *[line for line in sim.common_sources(c, f"pwl({' '.join(reset_points)})", trims)
          if not line.startswith("vclock")],
        f"vclock clock_source 0 pwl({' '.join(clock)})",
        f"vpwm pwm_source 0 {edges_pwl(pwm_levels, first, plan.length, vdd, 0.3)}",
        "rpwm pwm_source pwm 50",
        f"vd d_source 0 {edges_pwl(d_levels, first, plan.length, vdd, 2.0)}",
        "rd d_source dforce 50",
        f"vstairs stairs 0 pwl({' '.join(stairs)})",
        "bcmp_p cmp_p 0 v=(v(xnp.x2p)+v(xnp.x2n))/2+v(stairs)/2",
        "bcmp_n cmp_n 0 v=(v(xnp.x2p)+v(xnp.x2n))/2-v(stairs)/2",
        "",
        "* Modulator first in the deck, as in the judged one",
        "xnp vdd vss vinp vinn vrefh vrefl clk pwm test_en rst trim0 trim1 trim2 trim3 trim4 dout "
        + " ".join(ports) + " northpulse_probe",
        "xload dout_load dout vdd vss sg13g2_inv_1",
        "",
        ".control",
        "save v(xnp.x1p) v(xnp.x1n) v(dout) v(xnp.sample_p) v(xnp.sample_n) v(xnp.p2) v(cmp_p) v(cmp_n)",
        sim.TRUNCATION,
        f"tran {sim.STEP} {plan.stop_ns}n uic",
        f"wrdata {wave} v(xnp.x1p) v(xnp.x1n) v(dout) v(xnp.sample_p) v(xnp.sample_n) v(xnp.p2) "
        "v(cmp_p) v(cmp_n)",
        f"print {sim.drawn_probe(c['netlist'])}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capacitances(text, roles):
    """Sum each role's capacitors, then average the two halves."""
    totals = {}
    for cell, items in roles.items():
        sums = {}
        for path, role, half in items:
            value = printed(text, f"@c.xnp.{cell}.{path}[capacitance]")
            if not math.isfinite(value) or value < 0:
                raise BenchError(f"{cell} {path}: capacitance {value}")
            sums[(role, half)] = sums.get((role, half), 0.0) + value
        roles_seen = {role for role, _ in sums}
        totals[cell] = {role: (sums.get((role, "p"), 0.0) + sums.get((role, "n"), 0.0)) / 2
                        for role in roles_seen}
        for role in ("cs", "cdac", "ci"):
            if totals[cell].get(role, 0.0) <= 0:
                raise BenchError(f"{cell} has no {role} capacitor on its summing nodes")
    return totals


def noise_per_sample(files):
    """OTA noise in one sample, input-referred: an estimate from .noise.

    ngspice has no periodic noise analysis, so the open-loop output noise of
    each copy, over its open-loop gain, is weighted by the closed-loop
    response of phi2 and integrated up to 1 GHz.
    """
    frequency, (open1, open2) = sim.read_wave(files["gain"], 2)
    closed_frequency, (closed1, closed2) = sim.read_wave(files["closed"], 2)
    results = []
    for key, gain, closed in (("noise1", open1, closed1), ("noise2", open2, closed2)):
        noise_frequency, (output,) = sim.read_wave(files[key], 1)
        gain_at = np.exp(np.interp(np.log(noise_frequency), np.log(frequency), np.log(gain)))
        shape = np.interp(np.log(noise_frequency), np.log(closed_frequency), closed / closed[0])
        density = (output / gain_at) ** 2 * shape ** 2
        if not np.all(np.isfinite(density)):
            raise BenchError(f"{key}: the noise spectrum is not finite")
        results.append(math.sqrt(float(np.trapezoid(density, noise_frequency))))
    return results


def clip_level(levels, gains, reference):
    """The output level where the gain has fallen to CLIP_DROP of its value at levels[reference].

    The gain is interpolated in log between the held levels; a gain that never
    falls that far sets the clip at the highest level held.
    """
    if len(levels) != len(gains) or not 0 <= reference < len(levels) or gains[reference] <= 0:
        raise BenchError("the clip needs a positive gain at its reference level")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise BenchError("the held levels must rise")
    start = gains[reference]
    for index in range(reference + 1, len(levels)):
        if gains[index] < CLIP_DROP * start:
            above = max(gains[index], 1e-9 * start)
            low, high = math.log(gains[index - 1] / start), math.log(above / start)
            share = (math.log(CLIP_DROP) - low) / (high - low)
            return levels[index - 1] + share * (levels[index] - levels[index - 1])
    log(f"the gain stays above {CLIP_DROP} of {start:.0f} up to {levels[-1]} V; the clip is set there")
    return levels[-1]


def amplifier_results(c, text, roles, gates, files, noise):
    caps = capacitances(text, roles)
    level = HOLD_LEVELS.index(GAIN_LEVEL)

    # Levels held and the gain at each
    gains = []
    for index, hold in enumerate(HOLD_LEVELS):
        held = printed(text, f"held_a{index}")
        gain = printed(text, f"gain_a{index}[0]")
        if abs(held - 2 * hold) > 0.01:
            if index == level:
                raise BenchError(f"int1 held {held:.4f} V against {2 * hold} V")
            log(f"int1 held {held:.4f} V against {2 * hold} V: past its swing")
            gain = 0.0
        gains.append(gain)
    if abs(printed(text, "held_b0") - 2 * GAIN_LEVEL) > 0.01:
        raise BenchError("int2 missed its held level")
    a0_1, a0_2 = gains[level], printed(text, "gain_b0[0]")

    swing1 = clip_level([2 * hold for hold in HOLD_LEVELS], gains, level)

    # Gate capacitance of the input pair, half each side
    cgg1 = sum(printed(text, f"@n.xa{level}.{device}[cgg]") for device in gates["int1"]) / 2
    cgg2 = sum(printed(text, f"@n.xb0.{device}[cgg]") for device in gates["int2"]) / 2
    int1, int2 = caps["xint1"], caps["xint2"]
    bits = [int1.get(f"bit{bit}", 0.0) for bit in range(sim.TRIM_BITS)]
    if min(bits) <= 0:
        raise BenchError("a trim bit of int1 has no capacitor on the summing node")
    fields = {
        "vref": c["vrefh"] - c["vrefl"],
        "cs1": int1["cs"], "cdac1": int1["cdac"] + bits[4], "cdac1_bits": tuple(bits),
        "ci1": int1["ci"], "cp1": int1.get("cp", 0.0) + cgg1,
        "cs2": int2["cs"], "cdac2": int2["cdac"], "ci2": int2["ci"], "cp2": int2.get("cp", 0.0) + cgg2,
        "a0_1": a0_1, "a0_2": a0_2, "swing1": swing1,
        "temp": header_temp(c) + 273.15,
    }
    if noise:
        fields["noise1"], fields["noise2"] = noise_per_sample(files)
    log(f"int1: Cs {1e15 * fields['cs1']:.2f} fF, Cdac(16) {1e15 * fields['cdac1']:.2f} fF, "
        "bits " + " ".join(f"{1e15 * value:.3f}" for value in bits) + " fF, "
        f"Ci {1e15 * fields['ci1']:.1f} fF, "
        f"Cp {1e15 * fields['cp1']:.1f} fF (gate {1e15 * cgg1:.1f} fF), "
        f"A0 {20 * math.log10(a0_1):.2f} dB, clip {1e3 * swing1:.0f} mV")
    log(f"int2: Cs {1e15 * fields['cs2']:.2f} fF, Cdac {1e15 * fields['cdac2']:.2f} fF, "
        f"Ci {1e15 * fields['ci2']:.1f} fF, Cp {1e15 * fields['cp2']:.1f} fF, "
        f"A0 {20 * math.log10(a0_2):.2f} dB")
    if noise:
        log(f"OTA noise a sample, input-referred (estimate from .noise): "
            f"int1 {1e6 * fields['noise1']:.1f} uV, int2 {1e6 * fields['noise2']:.1f} uV")
    return fields


def crossing(levels, bits, rising):
    """Input midway between the last decision before the flip and the first after it."""
    ordered = list(zip(levels, bits))
    for (level_before, bit_before), (level_after, bit_after) in zip(ordered, ordered[1:]):
        if bit_before != bit_after:
            if bit_after != (1 if rising else 0):
                raise BenchError("the comparator flipped against the ramp")
            if any(bit != bit_after for _, bit in ordered[ordered.index((level_after, bit_after)):]):
                raise BenchError("the comparator flipped more than once on one ramp")
            return (level_before + level_after) / 2
    raise BenchError(f"the comparator's threshold lies outside the +-{1e3 * RAMP_SPAN:g} mV ramp")


def probe_results(c, plan, wave):
    time_axis, (x1p, x1n, dout, sample_p, sample_n, p2, cmp_p, cmp_n) = sim.read_wave(wave, 8)
    vref = c["vrefh"] - c["vrefl"]
    vdd = c["vdd"]
    x1 = x1p - x1n

    # Charge balance of the two segments
    ramps = []
    for index in range(2):
        times = sim.phi1_sample_times(plan.starts[index] + sim.BALANCE_RESET, plan.cycles + 1)
        ramps.append(np.interp(times, time_axis, x1) / vref)
    gain_error = measure.charge_balance_gain_error(ramps[0], ramps[1], sim.A1)
    offset = measure.charge_balance_offset(ramps[0], ramps[1], sim.A1)

    # Comparator threshold on each ramp
    up, down, levels, resolution = plan.ramp()
    thresholds = []
    for group, rising in ((up, True), (down, False)):
        strobes = np.array(group) * PERIOD_NS * 1e-9
        applied = np.interp(strobes + 1e-9, time_axis, cmp_p - cmp_n)
        if np.max(np.abs(applied - [levels[cycle] for cycle in group])) > 1e-4:
            raise BenchError("the comparator's input missed its staircase")
        outputs = np.interp(strobes + 40e-9, time_axis, dout)
        if np.any(np.abs(outputs - vdd / 2) < 0.2 * vdd):
            raise BenchError("dout is not at a logic level at every probe decision")
        thresholds.append(crossing([levels[cycle] for cycle in group],
                                   (outputs > vdd / 2).astype(int).tolist(), rising))
    comp_offset = -(thresholds[0] + thresholds[1]) / 2
    comp_hysteresis = thresholds[0] - thresholds[1]
    if abs(comp_hysteresis) <= resolution:
        log(f"comparator hysteresis {1e3 * comp_hysteresis:+.2f} mV lies within the ramp's "
            f"{1e3 * resolution:.2f} mV steps, so the model takes none")
        comp_hysteresis = 0.0
    elif comp_hysteresis < 0:
        raise BenchError(f"the comparator reads {1e3 * comp_hysteresis:+.2f} mV of negative hysteresis")

    # Test-mode edges: the sample at the end of phi1 after each pwm change against a later one
    def sampled(cycle):
        at = cycle * PERIOD_NS * 1e-9 + 23.5e-9
        return float(np.interp(at, time_axis, sample_p - sample_n)) / vref
    fall_cycle, rise_cycle = plan.starts[1], plan.starts[2]
    short_fall = sampled(fall_cycle) - sampled(fall_cycle + 3)
    short_rise = sampled(rise_cycle + 1) - sampled(rise_cycle)
    edge = (short_rise - short_fall) / 2

    # Step: phi2 length from a normal cycle, residue at that length, slope
    half = vdd / 2
    rising = np.flatnonzero((p2[:-1] < half) & (p2[1:] >= half))
    falling = np.flatnonzero((p2[:-1] >= half) & (p2[1:] < half))
    normal = (plan.step_cycle - 2) * PERIOD_NS * 1e-9
    starts = time_axis[rising]
    ends = time_axis[falling]
    start_normal = starts[starts > normal][0]
    phase = float(ends[ends > start_normal][0] - start_normal)
    step_start = starts[starts > plan.step_fall_ns * 1e-9 - 1e-9][0]
    hold_end = plan.step_fall_ns * 1e-9 + STEP_HOLD_NS * 1e-9
    window = (time_axis > hold_end - 5e-9) & (time_axis <= hold_end)
    final = float(np.mean(x1[window]))
    initial = float(np.interp(step_start, time_axis, x1))
    step = final - initial
    if abs(step) < 0.05:
        raise BenchError(f"int1's probe step is {1e3 * step:.1f} mV, too small to read")
    residue = abs(float(np.interp(step_start + phase, time_axis, x1)) - final) / abs(step)
    during = (time_axis >= step_start) & (time_axis <= step_start + phase)
    slope = np.abs(np.diff(x1[during]) / np.diff(time_axis[during]))
    slew = float(np.max(slope))

    log(f"probe: int1 gain error {100 * gain_error:+.4f} % at code 16, offset "
        f"{1e3 * offset * vref:+.3f} mV; comparator thresholds {1e3 * thresholds[0]:+.2f} mV up, "
        f"{1e3 * thresholds[1]:+.2f} mV down; edge {edge:+.2e} FS; step {1e3 * step:.1f} mV, "
        f"residue {residue:.2e} after {1e9 * phase:.2f} ns, slope {slew / 1e6:.1f} V/us")
    return {"gain_error": gain_error, "offset": offset,
            "fields": {"settle1": residue, "slew1": slew, "phase": phase, "comp_offset": comp_offset,
                       "comp_hysteresis": comp_hysteresis, "edge": edge}}


# Terms that only the probe run gives, taken as absent without it
WITHOUT_PROBE = {"settle1": 0.0, "slew1": math.inf, "phase": 23e-9, "comp_offset": 0.0,
                 "comp_hysteresis": 0.0, "edge": 0.0}


def block_parameters(c, tag, probe_cycles=None, noise=True):
    """Model parameters from the held integrators and, if asked, the probe run.

    Returns the fields of model.Parameters and what else the runs read: int1's
    charge-balance gain error and offset from the probe, and the drawn
    threshold shift of int1 that each deck printed.
    """
    netlist = c["netlist"]
    roles = {cell: capacitor_roles(cell_body(netlist, cell[1:])) for cell in ("xint1", "xint2")}
    gates = {cell: gate_devices(cell_body(netlist, cell), {"xp", "xn"}) for cell in ("int1", "int2")}
    if len(gates["int1"]) != 2 or len(gates["int2"]) != 2:
        raise BenchError("each integrator needs one input device on each summing node")
    files = {key: str(c["dir"] / f"{tag}_{key}.txt") for key in ("gain", "phase", "noise1", "noise2", "closed")}
    deck = amplifier_deck(c, roles, gates, files, noise)
    plan = ProbePlan(probe_cycles) if probe_cycles else None
    wave = c["dir"] / f"{tag}_probe.txt"

    with ThreadPoolExecutor(max_workers=2) as pool:
        held = pool.submit(run_deck, c, f"{tag}_amplifiers", deck)
        probed = pool.submit(run_deck, c, f"{tag}_probe", probe_deck(c, plan, wave)) if plan else None
        held_text = held.result()
        probe_text = probed.result() if probed else None

    fields = dict(WITHOUT_PROBE, noise1=0.0, noise2=0.0)
    fields.update(amplifier_results(c, held_text, roles, gates, files, noise))
    draws = {f"{tag}_amplifiers": sim.drawn_value(held_text)}
    extra = {"draws": draws}
    if plan:
        probe = probe_results(c, plan, wave)
        fields.update(probe["fields"])
        extra.update(gain_error=probe["gain_error"], offset=probe["offset"])
        draws[f"{tag}_probe"] = sim.drawn_value(probe_text)
    return fields, extra


def describe(fields):
    """One log line of a parameter set."""
    return (f"A0 {20 * math.log10(fields['a0_1']):.2f} / {20 * math.log10(fields['a0_2']):.2f} dB, "
            f"g(16) - 1 = {100 * (fields['cs1'] / fields['cdac1'] - 1):+.4f} %, "
            f"Cp/Ci {fields['cp1'] / fields['ci1']:.4f}, clip {1e3 * fields['swing1']:.0f} mV, "
            f"settling residue {fields['settle1']:.2e}, slope {fields['slew1'] / 1e6:.0f} V/us, "
            f"noise {1e6 * fields['noise1']:.1f} / {1e6 * fields['noise2']:.1f} uV, "
            f"comparator offset {1e3 * fields['comp_offset']:+.2f} mV, edge {fields['edge']:+.2e}, "
            f"{fields['temp'] - 273.15:.0f} C")
