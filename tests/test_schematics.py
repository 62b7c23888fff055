"""Schematics against their reference netlists."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "sch"
REFERENCES = ROOT / "tests" / "cases" / "netlists"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEMRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"

CELLS = sorted(path.stem for path in SCHEMATICS.glob("*.sch"))


def logical_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """Subcircuit name, pin list and devices of one netlisted cell."""
    subckt = None
    devices = {}
    ended = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if subckt is not None:
                raise ValueError("more than one .subckt")
            subckt = (words[1], tuple(words[2:]))
        elif keyword == ".ends":
            ended = True
        elif keyword.startswith("."):
            raise ValueError(f"unexpected control line: {line!r}")
        else:
            # Nodes and model come before the first key=value word
            positional = [word for word in words[1:] if "=" not in word]
            named = [word for word in words[1:] if "=" in word]
            if words[1 : 1 + len(positional)] != positional:
                raise ValueError(f"parameter before a node: {line!r}")
            if len(positional) < 2:
                raise ValueError(f"device with no model or nodes: {line!r}")
            parameters = dict(word.split("=", 1) for word in named)
            name = words[0]
            if name in devices:
                raise ValueError(f"device {name} appears twice")
            devices[name] = {
                "nodes": tuple(positional[:-1]),
                "model": positional[-1],
                "parameters": parameters,
            }
    if subckt is None or not ended:
        raise ValueError("no complete .subckt")
    return subckt, devices


def netlist(cell, folder):
    """Netlist one schematic with xschem, as make netlist does."""
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on the path")
    if not XSCHEMRC.is_file():
        pytest.fail(f"the kit's xschemrc is missing: {XSCHEMRC}")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    command = [
        xschem, "-n", "-s", "-q", "-x",
        "--tcl", "set undo_type memory; set top_is_subckt 1",
        "--rcfile", str(XSCHEMRC),
        "-o", str(folder),
        f"{cell}.sch",
    ]
    print(f"netlisting {cell}")
    result = subprocess.run(
        command, cwd=SCHEMATICS, env=environment, capture_output=True, text=True, timeout=300
    )
    output = folder / f"{cell}.spice"
    if result.returncode != 0 or not output.is_file() or output.stat().st_size == 0:
        pytest.fail(
            f"xschem wrote no netlist for {cell} (exit status {result.returncode})\n"
            f"{result.stdout}\n{result.stderr}"
        )
    return output.read_text()


def differences(reference, candidate):
    """Every way in which candidate departs from reference, one line each."""
    found = []
    (ref_name, ref_pins), ref_devices = reference
    (name, pins), devices = candidate
    if name != ref_name:
        found.append(f"subcircuit {name}, reference {ref_name}")
    if pins != ref_pins:
        found.append(f"pins {' '.join(pins)}, reference {' '.join(ref_pins)}")
    for device in sorted(set(ref_devices) - set(devices)):
        found.append(f"{device} missing")
    for device in sorted(set(devices) - set(ref_devices)):
        found.append(f"{device} added")
    for device in sorted(set(devices) & set(ref_devices)):
        for field in ("nodes", "model", "parameters"):
            if devices[device][field] != ref_devices[device][field]:
                found.append(
                    f"{device} {field} {devices[device][field]}, "
                    f"reference {ref_devices[device][field]}"
                )
    return found


def test_every_cell_has_a_reference():
    print(f"cells: {' '.join(CELLS)}")
    references = sorted(path.stem for path in REFERENCES.glob("*.spice"))
    assert CELLS, "no schematics found"
    assert CELLS == references


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_matches_reference(cell, tmp_path):
    reference_file = REFERENCES / f"{cell}.spice"
    if not reference_file.is_file():
        pytest.fail(f"no reference netlist for {cell}")
    reference = parse(reference_file.read_text())
    candidate = parse(netlist(cell, tmp_path))
    print(f"{cell}: {len(candidate[1])} devices, reference {len(reference[1])}")
    found = differences(reference, candidate)
    assert not found, f"{cell} departs from its reference:\n" + "\n".join(found)


def test_comparison_sees_a_changed_net():
    text = (REFERENCES / "comparator.spice").read_text()
    reference = parse(text)
    changed = parse(text.replace("XM1 dp inp tail", "XM1 dp inp net1", 1))
    assert differences(reference, changed) == [
        "XM1 nodes ('dp', 'inp', 'net1', 'vss'), reference ('dp', 'inp', 'tail', 'vss')"
    ]


def test_comparison_ignores_order_and_comments():
    text = (REFERENCES / "comparator.spice").read_text()
    lines = text.splitlines()
    devices = [line for line in lines if line.startswith("X")]
    others = [line for line in lines if not line.startswith("X")]
    shuffled = others[:-1] + ["* a comment"] + devices[::-1] + others[-1:]
    assert differences(parse(text), parse("\n".join(shuffled))) == []
