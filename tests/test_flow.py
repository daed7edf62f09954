import pytest

import flow

UNITS_NS = " time 1ns\n capacitance 1pF\n"
UNITS_PS = " time 1ps\n capacitance 1fF\n"


def path(slack, verdict="MET"):
    return f"""Startpoint: a (rising edge-triggered flip-flop clocked by clk)
Endpoint: b (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
-------------------------------------------------------------
            16.0000   data required time
-------------------------------------------------------------
  {slack:>17}   slack ({verdict})
"""


def session(setup, hold, units=UNITS_NS, check_setup=""):
    return (f"== units\n{units}\n== check_setup\n{check_setup}\n"
            f"== setup\n{setup}\n== hold\n{hold}\n== end\n")


def route_log(*counts):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for count in counts:
        lines += ["    Completing 100% with 3 violations.", f"[INFO DRT-0199]   Number of violations = {count}."]
    lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines)


# TIMING REPORTS

def test_known_slacks_keep_sign_and_unit():
    setup, hold = flow.corner_slacks(session(path("4.9645"), path("-0.0312", "VIOLATED")))
    assert setup == pytest.approx(4.9645)
    assert hold == pytest.approx(-0.0312)


def test_a_rounded_miss_stays_negative():
    _, hold = flow.corner_slacks(session(path("5.0000"), path("-0.0000", "VIOLATED")))
    assert hold < 0


def test_picoseconds_are_given_in_ns():
    setup, hold = flow.corner_slacks(session(path("4964.5"), path("125.5"), units=UNITS_PS))
    assert setup == pytest.approx(4.9645)
    assert hold == pytest.approx(0.1255)


def test_worst_path_in_both_orders():
    for report in (path("9.2837") + path("4.9645"), path("4.9645") + path("9.2837")):
        setup, _ = flow.corner_slacks(session(report, path("0.5")))
        assert setup == pytest.approx(4.9645)
    for report in (path("0.2973") + path("-0.1", "VIOLATED"), path("-0.1", "VIOLATED") + path("0.2973")):
        _, hold = flow.corner_slacks(session(path("5.0000"), report))
        assert hold == pytest.approx(-0.1)


@pytest.mark.parametrize("report", [
    session("No paths found.", path("0.3")),
    session(path("5.0"), ""),
    session(path("5.O"), path("0.3")),
    session(path("inf"), path("0.3")),
    session(path("-1.0"), path("0.3")),
    session(path("1.0", "VIOLATED"), path("0.3")),
    session(path("5.0"), path("0.3"), units=" capacitance 1pF\n"),
    session(path("5.0"), path("0.3"), check_setup="Warning: There is 1 unclocked register/latch pin."),
    session(path("5.0"), path("0.3")).replace("== end\n", ""),
    session(path("5.0"), path("0.3")).replace("== hold", "== hold_missing"),
    "",
])
def test_missing_or_garbled_timing_raises(report):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(report)


ANNOTATION = """== annotation
Found 2 unannotated drivers.
 clkload0/X
 phase\\[0\\]/Q
Found 0 partially unannotated drivers.

== end
"""


def test_unannotated_drivers_are_listed():
    assert flow.unannotated_drivers(ANNOTATION) == ["clkload0/X", "phase[0]/Q"]


@pytest.mark.parametrize("report", [
    ANNOTATION.replace("Found 2", "Found 3"),
    ANNOTATION.replace("Found 0 partially", "Found 1 partially"),
    ANNOTATION.replace("Found 0 partially unannotated drivers.", ""),
    ANNOTATION.replace(" clkload0/X", " clkload0 X"),
    ANNOTATION.replace("== annotation", "== units"),
])
def test_missing_or_garbled_annotation_raises(report):
    with pytest.raises(flow.FlowError):
        flow.unannotated_drivers(report)


# ROUTE REPORTS

def test_known_violation_count():
    assert flow.route_violations(route_log(14, 0)) == 0
    assert flow.route_violations(route_log(0, 3)) == 3


def test_route_metric_is_read():
    assert flow.route_metric('{"detailedroute__route__drc_errors": 2}') == 2


@pytest.mark.parametrize("text", [
    "",
    route_log(),
    route_log(0).replace("Complete detail routing", "Detail routing stopped"),
    route_log(0).replace("= 0.", "= none."),
])
def test_missing_or_garbled_route_log_raises(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


@pytest.mark.parametrize("text", ["", "{}", '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": -1}'])
def test_missing_or_garbled_route_metric_raises(text):
    with pytest.raises(flow.FlowError):
        flow.route_metric(text)


# NETLIST

KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
"""

PORTS = "clk, pd, biasok, decision, settle, rst, sample, strobe, ready, flag, hit"

VERILOG = f"""module alkid_seq ({PORTS});
 input clk;
 wire \\phase[0] ;
 wire one;
 sg13g2_tiehi tie (.L_HI(one));
 sg13g2_dfrbpq_1 \\phase[0]$_DFF_ (.CLK(clk), .D(one), .RESET_B(pd), .Q(\\phase[0] ));
 sg13g2_inv_1 load (.A(\\phase[0] ));
endmodule
"""

SPEF = """*C_UNIT 1 PF
*NAME_MAP
*1 phase\\[0\\]
*2 clk
*D_NET *1 0.002
*D_NET *2 0
"""


def test_netlist_orders_pins_as_the_kit():
    text, counts, open_pins = flow.cell_netlist(VERILOG, SPEF, flow.kit_subckt_ports(KIT))
    lines = text.splitlines()
    assert f".subckt alkid_seq_cells {' '.join(flow.PORTS)} VDD VSS" in lines
    assert "Xphase_0___DFF_ phase_0_ clk one pd VDD VSS sg13g2_dfrbpq_1" in lines
    assert "Xload load_Y_open phase_0_ VDD VSS sg13g2_inv_1" in lines
    assert "CW0 phase_0_ VSS 2.0000e-15" in lines
    assert counts == {"sg13g2_tiehi": 1, "sg13g2_dfrbpq_1": 1, "sg13g2_inv_1": 1}
    assert open_pins == {"load/Y"}


@pytest.mark.parametrize("verilog", [
    VERILOG.replace("sg13g2_inv_1 load", "my_inv load"),
    VERILOG.replace(".D(one)", ".D(1'b1)"),
    VERILOG.replace("sg13g2_inv_1 load (.A(\\phase[0] ));", "assign settle = clk;"),
    VERILOG.replace(", .RESET_B(pd)", ""),
    VERILOG.replace(", hit", ""),
    VERILOG.replace("endmodule", ""),
])
def test_bad_netlist_raises(verilog):
    with pytest.raises(flow.FlowError):
        flow.cell_netlist(verilog, SPEF, flow.kit_subckt_ports(KIT))


@pytest.mark.parametrize("spef", ["", SPEF.replace("*C_UNIT 1 PF", ""), SPEF + "*D_NET *9 0.1\n",
                                  SPEF + "*D_NET other 0.1\n", SPEF.replace("0.002", "0.0O2")])
def test_bad_spef_raises(spef):
    with pytest.raises(flow.FlowError):
        flow.cell_netlist(VERILOG, spef, flow.kit_subckt_ports(KIT))
