"""Tests of benches/run_cost.py: device count through the hierarchy and the rusage figures."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import run_cost  # noqa: E402

NETLIST = """* title
.subckt leaf a b VDD VSS
XM1 a b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM2 a b VSS VSS sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.1 as=0.1
C1 a VSS 1f
.ends
.subckt mid in out VDD VSS
Xa in n1 VDD VSS leaf
Xb n1 out VDD VSS leaf
M3 out in VSS VSS nmos_model w=1 l=1
.ends mid
X1 i o vdd 0 mid
X2 o p vdd 0 mid
XCAP 0 p 0 0 sky130_fd_pr__nfet_01v8 w=3 l=3
.control
xyz this is not an instance
.endc
"""

LOG = """Transient timepoints = 7078
Rejected timepoints = 903
Total analysis time (seconds) = 168.496
Maximum ngspice program size = 1030.039 MB.
Transient timepoints = 100
Rejected timepoints = 4
Total analysis time (seconds) = 2.5
Maximum ngspice program size = 12.5 MB.
"""


def test_count_through_hierarchy():
    subckts, top = run_cost.parse_netlist([NETLIST])
    # mid = 2 leaves x 2 + 1 M card = 5; two mids and one MOS cap = 11
    assert run_cost.count_devices(subckts, top) == 11


def test_count_kit_cells_in_a_separate_text():
    cells = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n" \
            "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n" \
            "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n"
    deck = "t\nxi1 a 0 0 v v b sky130_fd_sc_hd__inv_1\nxi2 b 0 0 v v c sky130_fd_sc_hd__inv_1\n"
    subckts, top = run_cost.parse_netlist([cells, deck])
    assert run_cost.count_devices(subckts, top) == 4


def test_redefinition_is_ignored_as_ngspice_does():
    cells = ".subckt inv a y\nXp y a v v sky130_fd_pr__pfet_01v8\nXn y a 0 0 sky130_fd_pr__nfet_01v8\n.ends\n"
    again = ".subckt inv a y\nXp y a v v sky130_fd_pr__pfet_01v8\nXq y a v v sky130_fd_pr__pfet_01v8\n" \
            "Xn y a 0 0 sky130_fd_pr__nfet_01v8\n.ends\n"
    deck = "t\nx1 a b inv\n"
    subckts, top = run_cost.parse_netlist([cells, again, deck])
    assert run_cost.count_devices(subckts, top) == 2
    subckts, top = run_cost.parse_netlist([again, cells, deck])
    assert run_cost.count_devices(subckts, top) == 3


def test_unknown_subcircuit_fails():
    subckts, top = run_cost.parse_netlist(["t\nX1 a b nosuch\n"])
    with pytest.raises(run_cost.CostError):
        run_cost.count_devices(subckts, top)


def test_unterminated_subckt_fails():
    with pytest.raises(run_cost.CostError):
        run_cost.parse_netlist(["t\n.subckt a x\nM1 x x 0 0 n\n"])


def test_rusage_takes_the_last_run():
    cost = run_cost.parse_rusage(LOG)
    assert cost == {"sim_s": 2.5, "timepoints": 100, "rejected_points": 4, "mem_mb": 12.5}


def test_rusage_single_run():
    cost = run_cost.parse_rusage(LOG.split("Transient timepoints = 100")[0])
    assert cost["sim_s"] == pytest.approx(168.496)
    assert cost["timepoints"] == 7078
    assert cost["rejected_points"] == 903


def test_rusage_missing_line_fails():
    with pytest.raises(run_cost.CostError):
        run_cost.parse_rusage("Transient timepoints = 5\nRejected timepoints = 1\n")


def test_main_missing_folder_fails(tmp_path, capsys):
    with pytest.raises(run_cost.CostError):
        run_cost.main(str(tmp_path))


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(NETLIST)
    (tmp_path / "run.log").write_text(LOG)
    run_cost.main(str(tmp_path))
    out = capsys.readouterr().out.splitlines()
    assert "devices = 11" in out
    assert "sim_s = 2.5" in out
    assert "timepoints = 100" in out
