"""Tests of the deck editing in the modulator benches."""

import pytest

from northpulse import bench, model

INT1 = """.subckt int1 vdd vss inp inn vrefh vrefl outp outn
XM1 fp xp tail vss sg13_lv_nmos w=64u l=0.7u ng=16 m=1
XM2 fn xn tail vss sg13_lv_nmos w=64u l=0.7u ng=16 m=1
XM3 tail vbn vss vss sg13_lv_nmos w=10u l=1u ng=1 m=26
XS8N dp dacp vrefh vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XS11N dn dacn vrefh vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
.ends
"""


def test_input_pair_skips_devices_on_ports():
    device = bench.input_pair(INT1)
    assert device[0] == "XM1"
    assert device[2] == "xp"


def test_input_pair_must_be_unique():
    with pytest.raises(bench.BenchError):
        bench.input_pair(INT1.replace("XM2 fn xn tail", "XM2 fn xn tail2"))


def test_offset_netlist_adds_a_source_on_one_gate(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n" + INT1)
    shifted = bench.offset_netlist({"netlist": str(netlist), "dir": tmp_path}, 3)
    text = (tmp_path / "cells_offset.spice").read_text()
    assert shifted["netlist"] == str(tmp_path / "cells_offset.spice")
    assert "XM1 fp xp_offset tail vss sg13_lv_nmos" in text
    assert "voffset_xm1 xp_offset xp 3m" in text
    assert "XM2 fn xn tail vss" in text


def test_input_pair_ignores_other_pairs_on_an_inner_node():
    switches = ("XT3 up3 trim3 dp vss sg13_lv_nmos w=0.5u l=0.13u\n"
                "XT4 up4 trim4 dp vss sg13_lv_nmos w=0.5u l=0.13u\n.ends")
    device = bench.input_pair(INT1.replace(".ends", switches))
    assert device[0] == "XM1"


# mod_trim's figures, an ideal model set and fixed transistor figures in place of ngspice

def mod_trim_figures(tmp_path, monkeypatch, capsys, gain):
    parameters = model.Parameters.ideal(gain=gain)
    extra = {"gain_error": 0.0, "draws": {"model_probe": 0.0}}
    monkeypatch.setattr(bench, "model_parameters", lambda c, tag, probe=False: (parameters, extra))
    monkeypatch.setattr(bench, "duty_pair", lambda c, code: {
        "diff_err_pct": 0.3, "corrected_err_pct": 0.2, "power_mw": 1.0, "drawn": (0.0, 0.0)})
    bench.mod_trim({"dir": tmp_path})
    out = capsys.readouterr().out
    print(out)
    return {name: float(value) for name, value in (line.split(" = ") for line in out.strip().splitlines())}


def test_mod_trim_state_corrects_the_model_records(tmp_path, monkeypatch, capsys):
    figures = mod_trim_figures(tmp_path, monkeypatch, capsys, 1.01)
    assert figures["trim_code"] == 16
    assert figures["model_corrected_err_pct"] == pytest.approx(1.0, abs=0.03)
    assert figures["corrected_agree_pct"] == pytest.approx(figures["model_corrected_err_pct"] - 0.2, abs=1e-4)
    assert figures["agree_pct"] == pytest.approx(figures["model_diff_err_pct"] - 0.3, abs=1e-4)


def test_mod_trim_ideal_model_has_no_corrected_error(tmp_path, monkeypatch, capsys):
    figures = mod_trim_figures(tmp_path, monkeypatch, capsys, 1.0)
    assert figures["model_corrected_err_pct"] == pytest.approx(0.0, abs=1e-6)
