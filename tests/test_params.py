"""Tests of the measurements behind the model's parameters."""

import math

import numpy as np
import pytest

from northpulse import params
from northpulse.sim import BenchError

BODY = """.subckt int1 vdd vss inp inn outp outn
XCS1 tp bp cap_cmim w=4.74u l=4.74u m=25
XCS2 tn bn cap_cmim w=4.74u l=4.74u m=25
XCD1 tp dp cap_cmim w=4.74u l=4.74u m=24
XCT0P tp up0 cap_cmim w=1.145u l=1.145u m=1
XCI1 xp outp cap_cmim w=37.8u l=37.8u m=4
XCW1 xn vss cparasitic c=10f
c12 bp xp 0.6f
c13 tp xp 1f
XM1 fp xp tail vss sg13_lv_nmos w=180u l=1u ng=36 m=1
XM2 fn xn tail vss sg13_lv_nmos w=180u l=1u ng=36 m=1
XS5N tp p2 xp vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
.ends
"""


# Capacitors by role

def test_capacitor_roles_by_the_far_net():
    roles = {(path, half): role for path, role, half in params.capacitor_roles(BODY)}
    assert roles[("xcs1.c1", "p")] == "cs"
    assert roles[("xcs2.c1", "n")] == "cs"
    assert roles[("xcd1.c1", "p")] == "cdac"
    assert roles[("xct0p.c1", "p")] == "bit0"
    assert roles[("xci1.c1", "p")] == "ci"
    assert roles[("xcw1.c1", "n")] == "cp"
    assert roles[("c12", "p")] == "cs"
    # A capacitor between tp and xp lies inside one summing node
    assert not any(path == "c13" for path, _ in roles)


def test_capacitances_average_the_halves():
    roles = {"xint1": [("xa.c1", "cs", "p"), ("xb.c1", "cs", "n"), ("xc.c1", "cdac", "p"),
                       ("xd.c1", "cdac", "n"), ("xe.c1", "ci", "p"), ("xf.c1", "ci", "n")]}
    text = "\n".join(f"@c.xnp.xint1.{name}.c1[capacitance] = {value}" for name, value in
                     (("xa", 1e-12), ("xb", 3e-12), ("xc", 2e-12), ("xd", 2e-12), ("xe", 8e-12),
                      ("xf", 10e-12)))
    caps = params.capacitances(text, roles)["xint1"]
    assert caps["cs"] == pytest.approx(2e-12)
    assert caps["ci"] == pytest.approx(9e-12)


def test_capacitance_missing_from_the_log_fails():
    with pytest.raises(BenchError):
        params.capacitances("", {"xint1": [("xa.c1", "cs", "p")]})


def test_input_pair_by_its_gates():
    assert params.gate_devices(BODY, {"xp", "xn"}) == ["xm1.nsg13_lv_nmos", "xm2.nsg13_lv_nmos"]


# Variant tops

def test_variant_top_keeps_the_instance_order():
    plain = params.sim.TOP.read_text().replace("\n+", " ")
    text, ports = params.variant_top("probe_top", {"xcomparator": {"x2p": "cmp_p", "x2n": "cmp_n"}})
    order = [line.split()[0] for line in plain.splitlines() if line.startswith("x")]
    assert [line.split()[0] for line in text.splitlines() if line.startswith("x")] == order
    assert ports == ["cmp_p", "cmp_n"]
    assert "xcomparator vdd vss cmp_p cmp_n" in text
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.startswith(".subckt probe_top ") and header.endswith(" cmp_p cmp_n")


def test_variant_top_with_a_net_the_instance_lacks_fails():
    with pytest.raises(BenchError):
        params.variant_top("bad_top", {"xcomparator": {"nosuchnet": "other"}})


# Clip from the held levels

def test_clip_interpolates_in_log():
    # From 1000 at 0.2 V to 10 at 0.8 V in log: a tenth is reached halfway
    assert params.clip_level([0.2, 0.8], [1000.0, 10.0], 0) == pytest.approx(0.5)


def test_clip_at_the_top_level_when_the_gain_holds():
    assert params.clip_level([0.2, 0.6, 0.9], [1000.0, 900.0, 500.0], 0) == 0.9


def test_clip_needs_rising_levels():
    with pytest.raises(BenchError):
        params.clip_level([0.6, 0.2], [1000.0, 10.0], 0)


# Comparator threshold from a staircase

def test_crossing_midway_on_both_ramps():
    levels = [-3e-3, -1e-3, 1e-3, 3e-3]
    assert params.crossing(levels, [0, 0, 1, 1], rising=True) == pytest.approx(0.0)
    assert params.crossing(levels[::-1], [1, 1, 1, 0], rising=False) == pytest.approx(-2e-3)


def test_crossing_against_the_ramp_fails():
    with pytest.raises(BenchError):
        params.crossing([-1e-3, 0.0, 1e-3], [1, 1, 0], rising=True)


def test_crossing_twice_fails():
    with pytest.raises(BenchError):
        params.crossing([-2e-3, -1e-3, 1e-3, 2e-3], [0, 1, 0, 1], rising=True)


def test_crossing_outside_the_ramp_fails():
    with pytest.raises(BenchError):
        params.crossing([-1e-3, 1e-3], [1, 1], rising=True)


# Noise a sample

def write_pairs(path, frequency, *columns):
    data = np.column_stack([value for column in columns for value in (frequency, column)])
    np.savetxt(path, data)


def test_white_noise_through_a_single_pole(tmp_path):
    # 10 nV/rtHz at the input through a 10 MHz pole integrates to 10n sqrt(pi/2 10M)
    frequency = np.logspace(3, 12, 2001)
    gain = np.full_like(frequency, 1000.0)
    pole = 1 / np.sqrt(1 + (frequency / 10e6) ** 2)
    files = {key: str(tmp_path / f"{key}.txt") for key in ("gain", "closed", "noise1", "noise2")}
    write_pairs(files["gain"], frequency, gain, gain)
    write_pairs(files["closed"], frequency, 0.1 * pole, 0.1 * pole)
    write_pairs(files["noise1"], frequency, 1000 * 10e-9 * np.ones_like(frequency))
    write_pairs(files["noise2"], frequency, 1000 * 20e-9 * np.ones_like(frequency))
    first, second = params.noise_per_sample(files)
    expected = 10e-9 * math.sqrt(math.pi / 2 * 10e6)
    assert first == pytest.approx(expected, rel=0.01)
    assert second == pytest.approx(2 * expected, rel=0.01)


def test_noise_without_its_file_fails(tmp_path):
    files = {key: str(tmp_path / f"{key}.txt") for key in ("gain", "closed", "noise1", "noise2")}
    with pytest.raises(BenchError):
        params.noise_per_sample(files)


# Conditions of the trim set

def test_trim_conditions_rewrite_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff_hot\n.lib models mos_ff\n.temp 85\n.param vdd=1.26\n.param vrefh=0.85\n")
    trimmed = params.at_conditions({"header": str(header), "dir": tmp_path, "vdd": 1.26}, 1.2, 27.0, "trim")
    text = open(trimmed["header"]).read()
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text and "mos_ff" in text
    assert trimmed["vdd"] == 1.2 and params.header_temp(trimmed) == 27.0


def test_trim_conditions_need_the_header_lines(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no temperature\n.param vdd=1.26\n")
    with pytest.raises(BenchError):
        params.at_conditions({"header": str(header), "dir": tmp_path, "vdd": 1.26}, 1.2, 27.0, "trim")
