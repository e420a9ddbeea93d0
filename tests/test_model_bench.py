import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_bench  # noqa: E402
import tempsweep  # noqa: E402
from measure import MeasureError  # noqa: E402

OTA = """* cells
.subckt saptca_ota vdd vss inp inn outp outn vbn vcmfb vbnc vbpc vbp
X0 xp inp tail vss sky130_fd_pr__nfet_01v8 w=15 l=0.5
Cw0 inp outn 3f
Cw1 outp inp 1f
Cw2 inn outp 0.5f
Cw3 inn outn 2.5e-16
Cw4 inp tail 6f
.ends
.subckt saptca_cmfb vdd vss outp outn vcm vbn vcmfb p1 p1b p2 p2b pre preb
C0 inp outn 9f
.ends
"""


# numbers and printed values

def test_spice_numbers():
    assert model_bench.spice_number("4.29e-18") == pytest.approx(4.29e-18)
    assert model_bench.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert model_bench.spice_number("2meg") == pytest.approx(2e6)
    assert model_bench.spice_number("-3m") == pytest.approx(-3e-3)
    with pytest.raises(MeasureError):
        model_bench.spice_number("fast")


def test_printed_value():
    log = "tail_mv = 1.9576e+02\nitail_ua = 2.2778745763e+02\n"
    assert model_bench.printed(log, "itail_ua") == pytest.approx(227.78745763)
    with pytest.raises(MeasureError):
        model_bench.printed(log, "x_mv")
    with pytest.raises(MeasureError):
        model_bench.printed(log + "itail_ua = 1\n", "itail_ua")


# the extracted ota's coupling

def test_coupling_by_pair():
    caps = model_bench.coupling(OTA)
    assert caps["c_inp_outn"] == pytest.approx(3e-15)
    assert caps["c_inp_outp"] == pytest.approx(1e-15)
    assert caps["c_inn_outp"] == pytest.approx(0.5e-15)
    assert caps["c_inn_outn"] == pytest.approx(0.25e-15)


def test_coupling_adds_the_capacitor_leaf():
    leaf = """.subckt saptca_caps vss inp inn outp outn exn s o
X0 inp outn sky130_fd_pr__cap_mim_m3_1 w=11.01 l=22.21
C0 inp outp 0.25f
C1 outn inp 2f
C2 inp exn 7f
.ends
"""
    caps = model_bench.coupling(OTA + leaf)
    assert caps["c_inp_outp"] == pytest.approx(1.25e-15)
    assert caps["c_inp_outn"] == pytest.approx(5e-15)
    assert caps["c_inn_outn"] == pytest.approx(0.25e-15)
    with pytest.raises(MeasureError):
        model_bench.coupling(OTA + leaf.replace("vss inp inn outp outn", "vss inn inp outp outn"))


def test_extracted_cells_read_from_the_netlist():
    text = "* saptca_ota, extracted by Magic\n" + OTA + "* saptca_bias\n.subckt saptca_bias vdd vss\n.ends\n"
    assert model_bench.extracted_cells(text) == ["saptca_ota"]
    assert model_bench.extracted_cells(OTA) == []


def test_coupling_needs_the_ota():
    with pytest.raises(MeasureError):
        model_bench.coupling(OTA.replace("saptca_ota", "saptca_amp"))
    with pytest.raises(MeasureError):
        model_bench.coupling(OTA.replace("vdd vss inp inn outp outn vbn", "vdd vss inn inp outp outn vbn"))


# decks

def test_cells_dropped_from_deck(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "ota.spice").write_text(".subckt saptca_ota a b\nm1 a b\n.ends\n")
    (tmp_path / "deck.sp").write_text("title\n.include cells/ota.spice\n.subckt parent a\nxota a a saptca_ota\n.ends\n")
    lines = model_bench.drop_cells(model_bench.expand(str(tmp_path / "deck.sp")), ["saptca_ota"])
    assert lines == ["title", ".subckt parent a", "xota a a saptca_ota", ".ends"]
    with pytest.raises(MeasureError):
        model_bench.drop_cells([".subckt saptca_ota a"], ["saptca_ota"])
    with pytest.raises(MeasureError):
        model_bench.expand(str(tmp_path / "missing.sp"))


def test_kit_cells_included_only_where_a_bench_uses_them(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    kit.mkdir(parents=True)
    (kit / "sky130_fd_sc_hd.spice").write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "gates.sp").write_text("title\nx1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\n")
    (tmp_path / "benches" / "plain.sp").write_text("title\n* no sky130_fd_sc_hd__inv_1 here\nr1 a 0 1\n")
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    deck = model_bench.bench_deck("gates.sp", "h.spice", "n.spice").splitlines()
    assert deck[:4] == ["title", ".include h.spice", ".include n.spice", f".include {kit / 'sky130_fd_sc_hd.spice'}"]
    assert "sky130_fd_sc_hd.spice" not in model_bench.bench_deck("plain.sp", "h.spice", "n.spice")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError):
        model_bench.bench_deck("gates.sp", "h.spice", "n.spice")


# parameters from the bench figures

def test_parameters():
    ota = {"dc_gain_db": 60.0, "cin_ff": 500.0}
    ota_log = "x_mv = 350\ny_mv = 1600\nitail_ua = 228\n"
    kit_log = "v(cf) = 1e-12\nv(ccan) = 2e-12\nv(cicm_sense) = 1.5e-13\nv(cicm_drive) = 6e-13\nv(cl) = 5e-12\n"
    caps = model_bench.coupling(OTA)
    parameters = model_bench.model_parameters(ota, ota_log, {"loop_ugf_mhz": 11.0}, {"icm_shift_mean_mv": -0.5}, kit_log, caps)
    assert parameters["gain"] == pytest.approx(1000)
    assert parameters["cin"] == pytest.approx(0.5e-12)
    assert parameters["crossover"] == pytest.approx(11e6)
    assert parameters["tail_current"] == pytest.approx(228e-6)
    assert parameters["icm_shift"] == pytest.approx(-0.5e-3)
    assert parameters["output_range"] == pytest.approx(1.1)
    assert parameters["cf"] == pytest.approx(1e-12)
    assert parameters["cload"] == pytest.approx(7e-12)
    with pytest.raises(MeasureError):
        model_bench.model_parameters(ota, ota_log.replace("itail_ua = 228", "itail_ua = 0"), {"loop_ugf_mhz": 11.0}, {"icm_shift_mean_mv": 0}, kit_log, caps)


def test_agreement():
    assert model_bench.agreement(-0.20, -0.25) == pytest.approx(0.05)
    assert model_bench.agreement(0.20, -0.25) == pytest.approx(0.45)


# the tempsweep's rows

def test_tempsweep_status():
    assert tempsweep.status(0, "model tt: model_error_pct=-0.19, agreement_pp=0.04") == (-0.19, "ok")
    assert tempsweep.status(1, "model tt: model_error_pct=-0.19, agreement_pp=0.31")[1] == "agreement 0.310 pp over 0.25 pp"
    error, state = tempsweep.status(1, "model tt: failed, ngspice\n")
    assert error is None and state.startswith("no model figures") and "," not in state
    assert tempsweep.row(-40, -0.1234, "ok") == "-40,-0.1234,ok"


def test_tempsweep_split():
    output = ("model tt temp=-40.0: model_error_pct=-0.15, agreement_pp=0.02\n"
              "model tt temp=125.0: model_error_pct=-0.17, agreement_pp=0.03\n"
              "row model_agreement, met: 0.03 pp (at most 0.25) at tt temp=125.0\n")
    lines = tempsweep.split_sweep(output, [-40, 27, 125])
    assert tempsweep.status(0, lines[-40]) == (-0.15, "ok")
    assert tempsweep.status(0, lines[125]) == (-0.17, "ok")
    # a temperature that the sweep never printed has no figures, whatever the exit code
    assert tempsweep.status(0, lines[27])[0] is None
    assert tempsweep.status(0, lines[27])[1].startswith("no model figures")


def test_tempsweep_command():
    command = tempsweep.sweep_command(8)
    assert command[command.index("-j") + 1] == "8"
    temperatures = command[command.index("--at") + 1].removeprefix("temp=").split(",")
    assert [float(t) for t in temperatures] == tempsweep.TEMPERATURES
    assert temperatures[0] == "-40" and temperatures[-1] == "125"


# the model under verilator

# beta of these capacitors is 1 / 9.25
BASE = {
    "gain": 1e12, "vex": 0.9, "cf": 1e-12, "cs": 2e-12, "ccan": 2e-12, "cpad": 3e-12, "cin": 0.5e-12,
    "cicm_sense": 0.15e-12, "cicm_drive": 0.6e-12, "c_inp_outn": 0, "c_inp_outp": 0, "c_inn_outp": 0,
    "c_inn_outn": 0, "crossover": 11e6, "tail_current": 228e-6, "cload": 2e-12, "icm_shift": 0, "output_range": 1.1,
}


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    return model_bench.build_model(str(folder)), folder


def run(model, changes=None, drop=None, text=None):
    binary, folder = model
    path = os.path.join(folder, "test.params")
    if text is None:
        parameters = dict(BASE, **(changes or {}))
        parameters.pop(drop, None)
        model_bench.write_parameters(path, parameters)
    else:
        with open(path, "w") as handle:
            handle.write(text)
    return model_bench.model_figures(model_bench.run_model(binary, path))


def test_model_ideal(model):
    figures = run(model)
    assert figures["model_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["model_vod_pos_mv"] == pytest.approx(-450, abs=0.01)
    assert figures["model_beta"] == pytest.approx(1 / 9.25, rel=1e-5)


def test_model_finite_gain(model):
    # a loop gain of 99 leaves 1 %
    assert run(model, {"gain": 99 * 9.25})["model_error_pct"] == pytest.approx(-1.0, abs=1e-4)


def test_model_input_common_mode_shift(model):
    assert run(model, {"icm_shift": 9e-3})["model_error_pct"] == pytest.approx(-1.0, abs=1e-4)
    assert run(model, {"icm_shift": -9e-3})["model_error_pct"] == pytest.approx(1.0, abs=1e-4)


def test_model_coupling(model):
    # inp to outn and inn to outp add to cf, the crossed pairs subtract
    added = 1e-12 / 99
    assert run(model, {"c_inp_outn": added, "c_inn_outp": added})["model_error_pct"] == pytest.approx(-1.0, abs=1e-4)
    assert run(model, {"c_inp_outp": added, "c_inn_outn": added})["model_error_pct"] == pytest.approx(100 * (1 / (1 - 1 / 99) - 1), abs=1e-4)


def test_model_clipping_and_slew(model):
    assert run(model, {"output_range": 0.2})["model_vod_pos_mv"] == pytest.approx(-200, abs=1e-6)
    slow = run(model, {"tail_current": 1e-9})
    assert abs(slow["model_vod_pos_mv"]) < 1


def test_model_skips_comments_and_blank_lines(model):
    text = "# from a bench\n\n" + "".join(f"{name} {value!r}\n" for name, value in BASE.items())
    assert run(model, text=text)["model_error_pct"] == pytest.approx(0, abs=1e-6)


def test_model_refuses_bad_parameters(model):
    with pytest.raises(MeasureError):
        run(model, drop="crossover")
    with pytest.raises(MeasureError):
        run(model, text="gain four thousand\n")
    with pytest.raises(MeasureError):
        run(model, {"gain": 0})
    binary, _ = model
    assert subprocess.run([binary], capture_output=True).returncode != 0


def test_cf_must_match_the_transfer_bench(tmp_path):
    path = tmp_path / "transfer_pos.dat"
    path.write_text("time v(cfkit)\n0 1e-12\n1e-9 1e-12\n")
    model_bench.same_cf(1e-12, str(path))
    with pytest.raises(MeasureError):
        model_bench.same_cf(1.1e-12, str(path))
