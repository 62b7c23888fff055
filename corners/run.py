"""Corner and mismatch runs outside CI, written up as a table under doc/."""

import argparse
import csv
import datetime
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "corners"
BLOCKS = ["int1_settle", "ota_gain", "comparator", "loop_stability", "bias_startup",
          "phases", "pwm_switch"]
THREE = ["tt", "ss_cold", "ff_hot"]
CROSSINGS = ["sf", "fs", "tt_wcs", "tt_bcs", "ss_bcs", "ff_wcs"]
# Benches that run two ngspice processes side by side
PAIRED = {"mod_typ", "mod_trim", "trim_offset"}
CORNERS_CONFIG = "corners/corners.toml"
MISMATCH_CONFIG = "corners/mismatch.toml"


@dataclass
class Job:
    name: str
    config: str
    benches: list
    corners: list
    about: str
    options: list = field(default_factory=list)


def own_conditions(vdd, temp):
    """Run at the corner's own supply and temperature, in place of the rows' pairs."""
    return ["--at", f"vdd={vdd}", "--at", f"temp={temp}"]


def corner_jobs(reduced):
    if reduced:
        return [
            Job("blocks_crossings", CORNERS_CONFIG, ["comparator", "pwm_switch"], ["sf", "tt_bcs"],
                "Reduced set: two block benches at two crossings, 1.2 V and 27 C",
                own_conditions(1.2, 27)),
            Job("swing", CORNERS_CONFIG, ["mod_swing"], ["ss_cold"],
                "One record at duty 9/16 and code 16, int1's peak differential swing"),
        ]
    return [
        Job("blocks_tt", CORNERS_CONFIG, BLOCKS, ["tt"],
            "Block benches at tt, 1.2 V, 27 C", own_conditions(1.2, 27)),
        Job("blocks_ss_cold", CORNERS_CONFIG, BLOCKS, ["ss_cold"],
            "Block benches at ss_cold, 1.14 V, -40 C", own_conditions(1.14, -40)),
        Job("blocks_ff_hot", CORNERS_CONFIG, BLOCKS, ["ff_hot"],
            "Block benches at ff_hot, 1.26 V, 85 C", own_conditions(1.26, 85)),
        Job("blocks_crossings", CORNERS_CONFIG, BLOCKS, CROSSINGS,
            "Block benches at the crossings that CI does not reach, all at 1.2 V and 27 C",
            own_conditions(1.2, 27)),
        Job("modulator", CORNERS_CONFIG, ["mod_typ", "mod_trim"], THREE,
            "Modulator records at the three corners, no mismatch", ["--samples", "0"]),
        Job("trim_bits", CORNERS_CONFIG, ["trim_bits"], THREE,
            "Trim-bit weights at the three corners"),
        Job("trim_crossings", CORNERS_CONFIG, ["mod_trim"], ["ss_hot", "ff_cold"],
            "Trim and record pair at ss, 1.14 V, 85 C and at ff, 1.26 V, -40 C",
            ["--samples", "0"]),
        Job("swing", CORNERS_CONFIG, ["mod_swing"], ["ss_cold"],
            "One record at duty 9/16 and code 16, int1's peak differential swing"),
    ]


def mismatch_jobs(reduced):
    jobs = [
        Job("blocks", MISMATCH_CONFIG,
            ["comparator_offset", "int1_settle", "loop_stability", "int1_balance"], ["tt"],
            "Block benches and int1's charge balance under mismatch at tt, 1.2 V and 27 C, "
            "fixed seeds", own_conditions(1.2, 27)),
        Job("planted_offset", MISMATCH_CONFIG, ["trim_offset"], ["tt"],
            "int1's charge balance with 3 mV in series with one input gate, beside the "
            "nominal code"),
    ]
    if reduced:
        jobs = [
            Job("blocks", MISMATCH_CONFIG,
                ["comparator_offset", "int1_settle", "loop_stability", "int1_balance"], ["tt"],
                "Reduced set: block benches and int1's charge balance on 3 samples at tt",
                ["--samples", "3", *own_conditions(1.2, 27)]),
            Job("planted_offset", MISMATCH_CONFIG, ["trim_offset"], ["tt"],
                "int1's charge balance with 3 mV in series with one input gate, beside the "
                "nominal code"),
        ]
    return jobs


def run_job(target, job, cores):
    """Run one signoff sim and keep its printout; a crash is recorded, never skipped."""
    out = BUILD / target / job.name
    log_path = BUILD / target / f"{job.name}.log"
    out.parent.mkdir(parents=True, exist_ok=True)

    # Keep ngspice processes within the cores: paired benches take two each
    jobs = max(1, cores // 2) if PAIRED & set(job.benches) else cores
    command = ["signoff", "sim", job.config, *job.benches, "--corner", ",".join(job.corners),
               "-j", str(jobs), "--out", str(out), *job.options]
    print(f"run: {job.name}: {' '.join(command)}", flush=True)
    started = time.monotonic()
    before = processor_seconds()
    with open(log_path, "w") as log:
        process = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT, text=True, check=False)
        log.write(process.stdout)
    minutes = (time.monotonic() - started) / 60
    processor = (processor_seconds() - before) / 60
    print(f"run: {job.name}: exit {process.returncode} after {minutes:.1f} min, "
          f"{processor:.1f} processor-minutes", flush=True)
    return {"job": job, "status": process.returncode, "minutes": minutes,
            "processor": processor, "output": process.stdout, "out": out}


def processor_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


FIGURE_LINE = re.compile(r"^(\S+) ([^:]+): (\S+=.*)$")
ROW_LINE = re.compile(r"^row (\S+), (.*)$")


def parse(result):
    """Figures per bench and place, and each row's verdict, from the sim printout."""
    figures, rows, other = {}, [], []
    for line in result["output"].splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in result["job"].benches:
            bench, where, text = match.groups()
            for item in re.split(r",\s*", text):
                if "=" in item:
                    name, value = item.split("=", 1)
                    figures.setdefault((bench, where), {})[name.strip()] = value.strip()
            continue
        match = ROW_LINE.match(line)
        if match:
            rows.append((match.group(1), match.group(2)))
            continue
        if re.search(r"error|fail|missing|timed out|crash", line, re.I):
            other.append(line.strip())
    return figures, rows, other


def rst_table(header, body):
    """A grid table, so cells may hold any text."""
    rows = [header] + body
    widths = [max(len(str(row[k])) for row in rows) for k in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head = rule.replace("-", "=")

    def line(row):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + " |"

    text = [rule, line(header), head]
    for row in body:
        text += [line(row), rule]
    return "\n".join(text)


def run_name():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                            stdout=subprocess.PIPE, check=False).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           text=True, stdout=subprocess.PIPE, check=False).stdout.strip()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"commit {commit}{' with local changes' if dirty else ''}, {stamp}"


def values_csv(out):
    """Row values that signoff wrote for the run, if any."""
    path = Path(out) / "spec" / "values.csv"
    if not path.is_file():
        return []
    with open(path) as handle:
        return list(csv.DictReader(handle))


def views():
    """Which netlists the models configuration simulates: drawn cells come from extraction."""
    config = (ROOT / "signoff" / "northpulse.toml").read_text()
    drawn = re.findall(r'^\[\[cell\]\]\s*\nname = "(\w+)"\s*\nlayout = "[^"]+"', config, re.M)
    if not drawn:
        return "on the schematic (xschem netlists with estimated wire loads)"
    return (f"with {', '.join(drawn)} extracted from its layout (capacitance only) and the other "
            "cells on the schematic (xschem netlists with estimated wire loads)")


def write_report(target, results, reduced, name, path, skipped=()):
    title = {"corners": "Corner and crossing runs", "mismatch": "Mismatch runs"}[target]
    lines = [
        ".. This file is generated by corners/run.py; edit the script, not the file.",
        "",
        title,
        "=" * len(title),
        "",
        f"These results come from ``make {target}`` at {name}, {views()}, with ``signoff sim`` "
        "for every bench. They are outside CI and judge nothing there.",
        "",
    ]
    wall = sum(result["minutes"] for result in results)
    processor = sum(result["processor"] for result in results)
    lines += [f"The run took {wall:.0f} minutes of wall time and {processor:.0f} "
              "processor-minutes.", ""]
    if reduced:
        lines += ["This run was the reduced set (``REDUCED=1``), so it covers only the benches "
                  "and corners listed below.", ""]
    if skipped:
        lines += ["This run was limited with ``ONLY``. These jobs of the target were not run:", ""]
        lines += [f"- {job.name}: {job.about}" for job in skipped]
        lines += [""]
    for result in results:
        job = result["job"]
        figures, rows, other = parse(result)
        heading = job.name.replace("_", " ").capitalize()
        lines += [heading, "-" * len(heading), "",
                  f"{job.about}. Benches: {', '.join(job.benches)}; corners: "
                  f"{', '.join(job.corners)}. ``signoff sim`` exited with status "
                  f"{result['status']} after {result['minutes']:.1f} minutes "
                  f"({result['processor']:.1f} processor-minutes).", ""]
        for bench in job.benches:
            places = [(where, values) for (name, where), values in sorted(figures.items())
                      if name == bench]
            if not places:
                lines += [f"``{bench}`` printed no figure.", ""]
                continue
            names = []
            for _, values in places:
                names += [name for name in values if name not in names]
            body = [[where] + [values.get(name, "") for name in names] for where, values in places]
            lines += [f"``{bench}``:", "", rst_table(["Where"] + names, body), ""]
        values = values_csv(result["out"])
        if values:
            names = []
            for value in values:
                label = f"{value['row']} ({value['unit']})" if value["unit"] else value["row"]
                if label not in names:
                    names.append(label)
            places = {}
            for value in values:
                label = f"{value['row']} ({value['unit']})" if value["unit"] else value["row"]
                places.setdefault(value["where"], {})[label] = value["value"]
            body = [[where] + [cells.get(name, "") for name in names]
                    for where, cells in places.items()]
            lines += ["Values of the rows, one line a run:", "",
                      rst_table(["Where"] + names, body), ""]
        if rows:
            lines += [rst_table(["Row", "Verdict"], [[name, verdict] for name, verdict in rows]),
                      ""]
        missed = [f"row {name}: {verdict}" for name, verdict in rows
                  if not verdict.startswith(("met", "measured"))]
        problems = missed + other
        if result["status"] != 0 or problems:
            lines += ["Failures and errors:", ""]
            lines += [f"- {line}" for line in problems[:40]] or [
                f"- ``signoff sim`` exited with status {result['status']}"]
            lines += [""]
    path.write_text("\n".join(lines).rstrip() + "\n")
    print(f"report: {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", choices=["corners", "mismatch"])
    parser.add_argument("--cores", type=int, default=int(os.environ.get("CORES", "3")))
    parser.add_argument("--reduced", action="store_true",
                        default=os.environ.get("REDUCED", "") not in ("", "0"))
    parser.add_argument("--only", default=os.environ.get("ONLY", ""),
                        help="comma-separated job names to run, the rest are listed as not run")
    args = parser.parse_args(argv)
    BUILD.mkdir(parents=True, exist_ok=True)

    # Run each job, then write every result, failures included
    jobs = corner_jobs(args.reduced) if args.target == "corners" else mismatch_jobs(args.reduced)
    skipped = []
    if args.only:
        wanted = set(args.only.split(","))
        unknown = wanted - {job.name for job in jobs}
        if unknown:
            parser.error(f"no job named {', '.join(sorted(unknown))}")
        skipped = [job for job in jobs if job.name not in wanted]
        jobs = [job for job in jobs if job.name in wanted]
    started = time.monotonic()
    name = run_name()
    results = [run_job(args.target, job, args.cores) for job in jobs]
    write_report(args.target, results, args.reduced, name, ROOT / "doc" / f"{args.target}.rst",
                 skipped)
    print(f"{args.target}: {(time.monotonic() - started) / 60:.1f} min in all", flush=True)
    return 0 if all(result["status"] == 0 for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
