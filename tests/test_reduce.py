"""Tests of the parallel-device reduction of the extracted int1."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import reduce  # noqa: E402

# Two fingers of one device drawn in opposite directions, one lone finger, and
# two MIM units between the same plates
EXTRACTED = """* test
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=5u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=1p pd=4u as=5p ps=12u w=5u l=1u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X3 a b cap_cmim l=4.74u w=4.74u
X4 a b cap_cmim l=4.74u w=4.74u
X5 b a cap_cmim l=4.74u w=4.74u
Cw0 a b 1e-15
.ends cell
"""


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "XC"}


def test_parallel_fingers_merge_with_their_areas_per_net():
    text, summary = reduce.reduce(EXTRACTED)
    lines = lines_of(text)
    assert "X1" not in lines
    assert lines["X0"].endswith(" m=2")
    # Net a carries 1p + 5p of diffusion and net b 3p + 1p, over two copies
    assert "ad=3p" in lines["X0"] and "as=2p" in lines["X0"]
    assert "pd=8u" in lines["X0"] and "ps=6u" in lines["X0"]
    assert summary["sg13_lv_nmos"] == (3, 2)


def test_other_sizes_and_plate_order_stay_apart():
    text, summary = reduce.reduce(EXTRACTED)
    lines = lines_of(text)
    assert " m=" not in lines["X2"]
    assert lines["X3"].endswith(" m=2")
    assert " m=" not in lines["X5"]
    assert summary["cap_cmim"] == (3, 2)


def test_wiring_capacitors_are_kept():
    text, _ = reduce.reduce(EXTRACTED)
    assert "Cw0 a b 1e-15" in text
    assert text.count(".ends cell") == 1


def test_garbled_values_fail():
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(EXTRACTED.replace("ad=1p pd=4u as=5p", "ad=1p pd=4u as=five"))


def test_a_device_with_a_multiplier_fails():
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(EXTRACTED.replace("l=1u pre_layout=0\nX2", "l=1u pre_layout=0 m=2\nX2"))


def test_missing_file_fails(tmp_path):
    assert reduce.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
