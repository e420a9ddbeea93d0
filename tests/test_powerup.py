import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import netlist_spice  # noqa: E402
from tables import write  # noqa: E402

VDD = 1.8


def powerup_table(path, ready_at=19e-6, vod=-0.45, early=(), end=20.5e-6, cf=1e-12, bump=0.0, bump_at=520e-9):
    """ph1 rises on every whole microsecond and ph2 from 500 ns on; the sequencer passes them once ready.
    The inputs' common mode sits at 0.87 V and rises by bump for 20 ns from bump_at into each period."""
    rows = []
    step = 5e-9
    for n in range(int(round(end / step)) + 1):
        time = n * step
        supply = VDD * min(time / 10e-6, 1.0)
        phase = time % 1e-6
        ph1, ph2 = phase < 480e-9, 500e-9 <= phase < 980e-9
        ready = time >= ready_at
        period = int(time // 1e-6)
        xfer = ph2 and (ready or period in early)
        rst = ph1 or not ready
        transfer = ready and ph2 and time > ready_at + 400e-9
        difference = vod if transfer else 0.0
        icm = 0.87 + (bump if bump_at <= phase < bump_at + 20e-9 else 0.0)
        rows.append([time, supply, 0.9 + difference / 2, 0.9 - difference / 2, supply * ready, supply * rst,
                     supply * xfer, supply * (time < 17e-6), cf, icm + 0.01, icm - 0.01])
    write(path, measure.POWERUP_COLUMNS, rows)


@pytest.fixture
def folder(tmp_path):
    return str(tmp_path)


def test_powerup_known_run(folder):
    powerup_table(os.path.join(folder, "powerup.dat"), vod=-0.45 * 0.997)
    figures = measure.powerup(folder)
    assert figures["ready_us"] == pytest.approx(19.0, abs=0.01)
    assert figures["preset_end_us"] == pytest.approx(17.0, abs=0.01)
    assert figures["first_transfer_us"] == pytest.approx(19.5, abs=0.01)
    assert figures["first_error_signed_pct"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["first_error_pct"] == pytest.approx(0.3, abs=1e-6)
    assert figures["early_transfers"] == 0


def test_powerup_against_the_corner_cf(folder):
    powerup_table(os.path.join(folder, "powerup.dat"), vod=-0.45 / 1.1, cf=1.1e-12)
    assert measure.powerup(folder)["first_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_powerup_input_common_mode_peak(folder):
    powerup_table(os.path.join(folder, "powerup.dat"), bump=0.025)
    figures = measure.powerup(folder)
    assert figures["icm_peak_mv"] == pytest.approx(25.0, abs=1e-6)
    assert figures["transfers_read"] == 1
    powerup_table(os.path.join(folder, "powerup.dat"), bump=-0.04)
    assert measure.powerup(folder)["icm_peak_mv"] == pytest.approx(40.0, abs=1e-6)


def test_powerup_input_common_mode_peak_outside_the_transfer_is_not_read(folder):
    # a bump in reset, before ph2 rises, is not part of the transfer
    powerup_table(os.path.join(folder, "powerup.dat"), bump=0.05, bump_at=100e-9)
    assert measure.powerup(folder)["icm_peak_mv"] == pytest.approx(0.0, abs=1e-6)


def test_powerup_counts_transfers_before_ready(folder):
    powerup_table(os.path.join(folder, "powerup.dat"), early=(12, 15))
    assert measure.powerup(folder)["early_transfers"] == 2


def test_powerup_without_ready_fails(folder):
    powerup_table(os.path.join(folder, "powerup.dat"), ready_at=1.0)
    with pytest.raises(measure.MeasureError, match="ready never rises"):
        measure.powerup(folder)


def test_powerup_ending_before_the_first_transfer_is_read_fails(folder):
    powerup_table(os.path.join(folder, "powerup.dat"), end=19.8e-6)
    with pytest.raises(measure.MeasureError):
        measure.powerup(folder)


def test_powerup_missing_or_garbled_run_fails(folder):
    with pytest.raises(measure.MeasureError):
        measure.powerup(folder)
    path = os.path.join(folder, "powerup.dat")
    powerup_table(path)
    with open(path) as handle:
        lines = handle.readlines()
    lines[2000] = lines[2000].replace("e", "x", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.powerup(folder)


# gate netlist to spice

KIT = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""

NETLIST = """\
/* made by a flow */
module seq(clk, rst_n, q, low);
  input clk;
  input rst_n;
  output q;
  output low;
  wire [1:0] count;
  wire \\escaped.net ;
  sky130_fd_sc_hd__inv_1 _3_ (.A(count[0]), .Y(\\escaped.net ));
  sky130_fd_sc_hd__dfrtp_1 \\count[0]$_DFF_PN0_  (
    .CLK(clk), // rising edge
    .D(\\escaped.net ),
    .Q(count[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__inv_1 _4_ (.A(1'b1), .Y());
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  assign q = count[0];
  assign low = 1'b0;
endmodule
"""

EXPECTED = """\
.subckt seq vdd vss clk rst_n q
xn3 q vss vss vdd vdd escaped_net sky130_fd_sc_hd__inv_1
xcount_0___DFF_PN0 clk escaped_net rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
xn4 vdd vss vss vdd vdd nc_n4_y sky130_fd_sc_hd__inv_1
xTAP_1 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1
.ends seq
"""


def convert(folder, netlist, ports):
    source, kit, output = (os.path.join(folder, name) for name in ("seq.v", "kit.spice", "seq.spice"))
    with open(source, "w") as handle:
        handle.write(netlist)
    with open(kit, "w") as handle:
        handle.write(KIT)
    status = netlist_spice.main([source, kit, output, *ports])
    if status:
        return status, None
    with open(output) as handle:
        return status, handle.read()


def test_netlist_known_answer(folder):
    netlist = NETLIST.replace("output low;\n", "").replace("  assign low = 1'b0;\n", "").replace("q, low)", "q)")
    status, text = convert(folder, netlist, ["clk", "rst_n", "q"])
    assert status == 0
    assert text.split("\n", 1)[1] == EXPECTED


@pytest.mark.parametrize("change", [
    ("q, low)", "q, low, extra)"),
    ("output low;", "output [1:0] low;"),
    ("sky130_fd_sc_hd__inv_1 _3_", "sky130_fd_sc_hd__inv_9 _3_"),
    (".Y(\\escaped.net )", ".Z(\\escaped.net )"),
    (".A(count[0]), .Y", ".A(count), .Y"),
    ("assign q = count[0];", "assign q = count[0] & clk;"),
    ("  assign low = 1'b0;\n", ""),
])
def test_netlist_garbled_fails(folder, change, capsys):
    status, _ = convert(folder, NETLIST.replace(*change), ["clk", "rst_n", "q", "low"])
    assert status == 1
    assert "netlist_spice.py" in capsys.readouterr().err


def test_netlist_port_tied_to_a_constant_fails(folder):
    assert convert(folder, NETLIST, ["clk", "rst_n", "q", "low"])[0] == 1


def test_netlist_missing_file_fails(folder):
    assert netlist_spice.main([os.path.join(folder, "none.v"), os.path.join(folder, "none.spice"), os.path.join(folder, "out.spice"), "a"]) == 1
