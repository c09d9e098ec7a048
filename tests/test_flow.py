"""Towlo flow report and netlist tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import cells_to_spice as spice  # noqa: E402
import flow_reports as reports  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 14 violations.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """\
violation type: Short
    srcs: net12 net40
    bbox = ( 20.1, 30.2 ) - ( 20.4, 30.5 ) on Layer met1
violation type: Metal Spacing
    srcs: net7 _105_
    bbox = ( 40.0, 11.2 ) - ( 40.3, 11.4 ) on Layer met2
"""

ANTENNA_LOG = """\
[INFO ORD-0030] Using 1 thread(s).
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 5 pin violations.
"""

CHECK_SETUP = """\
towlo check_setup begin
Warning: There are 2 input ports missing set_input_delay.
  EN
  HI[3]
Warning: There is 1 output port missing set_output_delay.
  PASS
Warning: There is 1 unconstrained endpoint.
  PASS
towlo check_setup end
"""


def sta_log(setup, hold):
    return f"{CHECK_SETUP}Startpoint: count[6]\nworst slack max {setup}\nworst slack min {hold}\n"


# Routing and antenna counts

def test_route_violations_take_the_last_pass():
    assert reports.route_violations(ROUTE_LOG, DRC_REPORT) == 2


def test_route_violations_zero_with_empty_report():
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    assert reports.route_violations(log, "") == 0


def test_route_violations_missing_or_garbled_fail():
    with pytest.raises(reports.ReportError):
        reports.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(reports.ReportError):
        reports.route_violations(ROUTE_LOG, None)
    with pytest.raises(reports.ReportError):
        reports.route_violations(ROUTE_LOG, DRC_REPORT.split("violation type: Metal")[0])
    with pytest.raises(reports.ReportError):
        reports.route_violations("[INFO DRT-0199]   Number of violations = many.\n", "")


def test_antenna_counts():
    assert reports.antenna_violations(ANTENNA_LOG) == (2, 5)


def test_antenna_missing_or_repeated_fail():
    with pytest.raises(reports.ReportError):
        reports.antenna_violations("[INFO ANT-0002] Found 2 net violations.\n")
    with pytest.raises(reports.ReportError):
        reports.antenna_violations(ANTENNA_LOG + ANTENNA_LOG)
    with pytest.raises(reports.ReportError):
        reports.antenna_violations("")


def test_clock_gates_kept_or_reported():
    netlist = (" sky130_fd_sc_hd__and2_1 div_clock_gate (.A(DIVCLK),\n"
               " sky130_fd_sc_hd__and2_1 ref_clock_gate (.A(REFCLK),\n")
    assert reports.missing_clock_gates(netlist) == []
    resized = netlist.replace("and2_1 ref_clock_gate", "and2_4 ref_clock_gate")
    assert reports.missing_clock_gates(resized) == ["ref_clock_gate (sky130_fd_sc_hd__and2_1)"]
    assert len(reports.missing_clock_gates("")) == 2


# Slack per corner

def test_slacks_read_with_sign():
    slacks = reports.worst_slacks(sta_log("0.3019", "-0.0500"))
    assert slacks == {"setup": pytest.approx(0.3019), "hold": pytest.approx(-0.05)}


def test_corner_slack_picks_the_worst_in_both_orders():
    first = reports.worst_slacks(sta_log("0.3019", "0.1567"))
    second = reports.worst_slacks(sta_log("0.1567", "0.3019"))
    assert reports.corner_slack([first]) == pytest.approx(0.1567)
    assert reports.corner_slack([second]) == pytest.approx(0.1567)

    # over two Liberty views of one corner
    cold = {"setup": -0.2, "hold": 0.1}
    hot = {"setup": 0.4, "hold": 0.05}
    assert reports.corner_slack([cold, hot]) == pytest.approx(-0.2)
    assert reports.corner_slack([hot, cold]) == pytest.approx(-0.2)
    assert reports.corner_slack([hot, first]) == pytest.approx(0.05)
    assert reports.corner_slack([first, hot]) == pytest.approx(0.05)


def test_slacks_missing_or_garbled_fail():
    with pytest.raises(reports.ReportError):
        reports.worst_slacks(f"{CHECK_SETUP}worst slack max 0.3019\n")
    with pytest.raises(reports.ReportError):
        reports.worst_slacks(sta_log("0.3019", "abc"))
    with pytest.raises(reports.ReportError):
        reports.worst_slacks(sta_log("INF", "0.1"))
    with pytest.raises(reports.ReportError):
        reports.worst_slacks(sta_log("1e30", "0.1"))
    with pytest.raises(reports.ReportError):
        reports.worst_slacks(sta_log("0.3", "0.1") + "worst slack min 0.2\n")
    with pytest.raises(reports.ReportError):
        reports.corner_slack([{"setup": 0.3}])
    with pytest.raises(reports.ReportError):
        reports.corner_slack([])


# Constraint checks

def test_check_setup_accepts_untimed_tester_pins():
    assert reports.setup_problems(sta_log("1", "1"), reports.tester_pins()) == []


def test_check_setup_flags_unclocked_flops_and_stray_endpoints():
    unclocked = CHECK_SETUP.replace(
        "towlo check_setup end",
        "Warning: There are 2 unclocked register/latch pins.\n  count[3]/CLK\n  count[4]/CLK\n"
        "towlo check_setup end")
    problems = reports.setup_problems(unclocked, reports.tester_pins())
    assert problems == ["There are 2 unclocked register/latch pins."]

    stray = CHECK_SETUP.replace("Warning: There is 1 unconstrained endpoint.\n  PASS",
                                "Warning: There is 1 unconstrained endpoint.\n  gate_sync[0]/D")
    assert reports.setup_problems(stray, reports.tester_pins()) == ["gate_sync[0]/D is left untimed"]


def test_check_setup_missing_or_garbled_fail():
    with pytest.raises(reports.ReportError):
        reports.setup_problems("worst slack max 1\n", reports.tester_pins())
    with pytest.raises(reports.ReportError):
        reports.setup_problems(CHECK_SETUP.replace("  EN\n", "EN is odd\n"), reports.tester_pins())


def test_tester_pins_cover_the_buses():
    pins = reports.tester_pins()
    assert {"EN", "TM", "PASS", "WIN[1]", "LO[16]", "HI[0]"} <= pins
    assert len(pins) == 39
    assert "REFCLK" not in pins and "DIVCLK" not in pins


# Cell netlist to SPICE

CELLS = """\
* tiny kit
.subckt inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt tie VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends

.subckt fill VGND VNB VPB VPWR
.ends
"""

LEF = """\
MACRO inv
  PIN A
    DIRECTION INPUT ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END inv
MACRO tie
  PIN HI
    DIRECTION OUTPUT ;
  END HI
  PIN LO
    DIRECTION OUTPUT ;
  END LO
END tie
"""

NETLIST = """\
module towlo_selftest (DIVCLK, EN, PASS, REFCLK, TM, HI, LO, WIN);
 input DIVCLK;
 input EN;
 output PASS;
 input REFCLK;
 input TM;
 input [16:0] HI;
 input [16:0] LO;
 input [1:0] WIN;

 wire mid;
 wire \\count[3] ;

 inv u1 (.A(REFCLK),
    .Y(mid));
 inv \\u2$x  (.A(mid),
    .Y(\\count[3] ));
 inv u3 (.A(HI[16]),
    .Y(PASS));
 tie t1 (.HI(high));
 fill FILLER_0_0 ();
endmodule
"""


def convert(netlist=NETLIST):
    return spice.convert(netlist, spice.read_cell_library(CELLS), spice.read_output_pins(LEF),
                         source="tiny.v", generator="test")


def test_netlist_known_answer():
    text = convert()
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert "Generated by test from tiny.v" in lines[1]
    assert "1 fill" in text

    # subcircuit ports in the co-simulation order
    header = " ".join(line.lstrip("+ ") for line in lines
                      if line.startswith(".subckt towlo_logic") or line.startswith("+ ")).split()
    assert header[:2] == [".subckt", "towlo_logic"]
    assert header[2:] == spice.PORTS
    assert header[2:10] == ["VDD", "VSS", "REFCLK", "DIVCLK", "EN", "TM", "WIN0", "WIN1"]
    assert header[-1] == "PASS" and header[10] == "LO0" and header[27] == "HI0"

    # supplies on VPWR and VPB, grounds on VGND and VNB
    assert "xu1 REFCLK VSS VSS VDD VDD n_mid inv" in lines
    assert "xu2_x n_mid VSS VSS VDD VDD n_count_3_ inv" in lines
    assert "xu3 HI16 VSS VSS VDD VDD PASS inv" in lines
    assert "xt1 VSS VSS VDD VDD n_high n_t1_LO tie" in lines
    assert not any(line.startswith("xFILLER") for line in lines)

    # only the cells in use, with their devices
    assert ".subckt inv A VGND VNB VPB VPWR Y" in lines
    assert ".subckt tie VGND VNB VPB VPWR HI LO" in lines
    assert ".subckt fill VGND VNB VPB VPWR" not in lines


def test_netlist_unknown_cell_fails():
    with pytest.raises(spice.NetlistError, match="not in the cell library"):
        convert(NETLIST.replace("inv u3", "nand9 u3"))


def test_netlist_missing_input_pin_fails():
    with pytest.raises(spice.NetlistError, match="pin A of u1"):
        convert(NETLIST.replace(" inv u1 (.A(REFCLK),\n", " inv u1 (\n"))


def test_netlist_pin_not_on_cell_fails():
    with pytest.raises(spice.NetlistError, match="lacks"):
        convert(NETLIST.replace(".A(REFCLK)", ".B(REFCLK)"))


def test_netlist_wrong_ports_fail():
    with pytest.raises(spice.NetlistError, match="ports differ"):
        convert(NETLIST.replace("input [16:0] HI", "input [15:0] HI"))
    with pytest.raises(spice.NetlistError, match="not found"):
        convert(NETLIST.replace("module towlo_selftest", "module other"))


def test_netlist_garbled_fails():
    with pytest.raises(spice.NetlistError):
        convert(NETLIST.replace("inv u1 (.A(REFCLK),", "inv u1 (REFCLK,"))
    with pytest.raises(spice.NetlistError):
        spice.read_cell_library("* nothing\n")
    with pytest.raises(spice.NetlistError):
        spice.read_cell_library(".subckt inv A Y\nX0 A Y nfet\n")
