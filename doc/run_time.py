#!/usr/bin/env python3
"""Processor time of a finished sign-off, bench by bench."""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Lines that the benches and the build write
DECK_LINE = re.compile(r"ngspice processor time ([0-9.]+) s \(user")
COMMAND_LINE = re.compile(r"processor time: ([0-9.]+) min in (\d+) ngspice runs, ([0-9.]+) min in the bench itself")
SCRIPT_LINE = re.compile(r"processor time: ([0-9.]+) min in its tools, ([0-9.]+) min in the script itself")
TIMES_LINE = re.compile(r"^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$")

# Checks of a configuration that run tools of their own, outside the benches
TOOL_CHECKS = ("drc", "lvs", "pex")


class Unreadable(RuntimeError):
    """A log without the figure that this table needs."""


def run_minutes(folder):
    """Processor-minutes of one run of a bench, from the log that its run left."""
    command = folder / "command.log"
    deck = folder / "run.log"
    if command.is_file():
        text = command.read_text(errors="replace")
        found = COMMAND_LINE.findall(text)
        if len(found) == 1:
            children, _, itself = found[0]
            return float(children) + float(itself)
        found = SCRIPT_LINE.findall(text)
        if len(found) == 1:
            return float(found[0][0]) + float(found[0][1])
        raise Unreadable(f"{command}: {len(found)} lines of processor time, expected one")
    if deck.is_file():
        found = DECK_LINE.findall(deck.read_text(errors="replace"))
        if len(found) != 1:
            raise Unreadable(f"{deck}: {len(found)} lines of processor time, expected one")
        return float(found[0]) / 60
    raise Unreadable(f"{folder}: neither command.log nor run.log")


def bench_runs(spec, unmeasured=()):
    """Minutes a run of every bench under a configuration's spec folder.

    A bench named in unmeasured gets None a run in place of a figure.
    """
    benches = {}
    if not spec.is_dir():
        return benches
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        points = sorted(path for path in bench.iterdir() if path.is_dir())
        if not points:
            raise Unreadable(f"{bench}: no run folder")
        if bench.name in unmeasured:
            benches[bench.name] = [None] * len(points)
        else:
            benches[bench.name] = [run_minutes(point) for point in points]
    return benches


def tool_minutes(report):
    """Wall minutes of the checks that run their own tools, from report.json."""
    data = json.loads(report.read_text())
    checks = data.get("checks", {})
    minutes = {}
    for name in TOOL_CHECKS:
        if name in checks and checks[name].get("status") != "n/a":
            if "seconds" not in checks[name]:
                raise Unreadable(f"{report}: check {name} has no seconds")
            minutes[name] = checks[name]["seconds"] / 60
    return minutes


def build_minutes(path):
    """Processor-minutes of the build steps that the Makefile timed, by step.

    Each step is its target's name, then the two lines of the shell's times:
    the shell's own user and system time, then its children's.
    """
    if not path.is_file():
        raise Unreadable(f"{path} is missing (the Makefile writes it as it builds)")
    lines = [line.strip() for line in path.read_text().splitlines()]
    if len(lines) % 3:
        raise Unreadable(f"{path}: {len(lines)} lines, not a whole number of steps")
    steps = {}
    for index in range(0, len(lines), 3):
        target = lines[index]
        seconds = 0.0
        for line in lines[index + 1:index + 3]:
            match = TIMES_LINE.match(line)
            if not match:
                raise Unreadable(f"{path}: cannot read '{line}' under {target}")
            seconds += (60 * int(match.group(1)) + float(match.group(2))
                        + 60 * int(match.group(3)) + float(match.group(4)))
        name = Path(target).name
        step = ("netlists" if "/netlist/" in target else "Verilator build" if name.endswith("_cosim.so")
                else "tests" if target == "test" else target)
        steps.setdefault(step, []).append(seconds / 60)
    return steps


def row(label, runs, minutes):
    if any(value is None for value in minutes):
        return f"| {label} | {runs} | not measured | not measured |"
    a_run = (f"{min(minutes):.2f} to {max(minutes):.2f}" if max(minutes) - min(minutes) >= 0.005
             else f"{minutes[0]:.2f}") if minutes else "-"
    return f"| {label} | {runs} | {a_run} | {sum(minutes):.1f} |"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default=str(ROOT / "build"),
                        help="build folder of a finished make check on a clean clone, since the "
                             "Makefile appends to its logs/processor-time.txt (default: the project's)")
    parser.add_argument("--unmeasured", action="append", default=[], metavar="BENCH",
                        help="a deck that prints no processor time: listed as not measured and "
                             "left out of the sum, which then names it")
    args = parser.parse_args(argv)
    unmeasured = set(args.unmeasured)
    left_out = set()
    build = Path(args.build)
    signoff = build / "signoff"
    lines = ["| Part | Runs | Processor-minutes a run | Processor-minutes |", "|---|---|---|---|"]
    total = 0.0
    try:
        # Build steps outside the sign-off
        print(f"run_time: reading {build / 'logs' / 'processor-time.txt'}", file=sys.stderr)
        for step, minutes in sorted(build_minutes(build / "logs" / "processor-time.txt").items()):
            lines.append(row(f"build: {step}", len(minutes), minutes))
            total += sum(minutes)

        configs = sorted(path for path in signoff.iterdir() if (path / "report.json").is_file()) \
            if signoff.is_dir() else []
        if not configs:
            raise Unreadable(f"{signoff} holds no finished configuration")
        for config in configs:
            print(f"run_time: reading {config}", file=sys.stderr)
            for bench, minutes in bench_runs(config / "spec", unmeasured).items():
                lines.append(row(f"{config.name}: {bench}", len(minutes), minutes))
                if bench in unmeasured:
                    left_out.add(bench)
                else:
                    total += sum(minutes)

            # Planted faults rerun their rows in a sign-off of their own
            faults = config / "faults"
            for fault in sorted(path for path in faults.iterdir() if path.is_dir()) if faults.is_dir() else []:
                runs = bench_runs(fault / "run" / "spec", unmeasured)
                left_out |= {bench for bench in runs if bench in unmeasured}
                minutes = [value for values in runs.values() for value in values]
                tools = tool_minutes(fault / "run" / "report.json") if (fault / "run" / "report.json").is_file() else {}
                if not minutes and not tools:
                    raise Unreadable(f"{fault}: no bench run and no tool check to time")
                if minutes:
                    lines.append(row(f"{config.name}: fault {fault.name} ({', '.join(runs)})", len(minutes), minutes))
                    total += sum(value for value in minutes if value is not None)
                for check, value in tools.items():
                    lines.append(row(f"{config.name}: fault {fault.name}, {check} (wall)", 1, [value]))
                    total += value

            # DRC, LVS and extraction run one thread each, so their wall time bounds their processor time
            for check, value in tool_minutes(config / "report.json").items():
                lines.append(row(f"{config.name}: {check} (wall)", 1, [value]))
                total += value
    except (Unreadable, OSError, ValueError) as error:
        print(f"run_time: {error}", file=sys.stderr)
        return 1
    if unmeasured - left_out:
        print(f"run_time: --unmeasured names no bench that ran: {', '.join(sorted(unmeasured - left_out))}",
              file=sys.stderr)
        return 1
    print("\n".join(lines))
    label = f"Sum without {', '.join(sorted(left_out))}" if left_out else "Sum"
    print(f"| {label} | | | {total:.1f} |")
    print("run_time: not timed here are the package install, each fault's build and signoff's own "
          "processing; .ci/run's figure includes them", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
