"""Flow report tests"""

import pytest

from kilar.flow import FlowError, design_size, latency, route_violations, timing

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_ENTRY = """\
violation type: Short
\tsrcs: net _101_ net _102_
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer Metal2
"""

LATENCY = """\
Clock RCLK
rise -> rise
    min     max
0.000000 0.000000 source latency
{rise_min:.6f}         network latency a/CLK
        {rise_max:.6f} network latency b/CLK
---------------
{rise_min:.6f} {rise_max:.6f} latency
        0.010000 skew

fall -> fall
    min     max
0.000000 0.000000 source latency
{fall_min:.6f}         network latency a/CLK
        {fall_max:.6f} network latency b/CLK
---------------
{fall_min:.6f} {fall_max:.6f} latency
        0.010000 skew
"""


def timing_report(early=0.95, late=1.05, setup="196.5151", hold="0.1224", constraints=""):
    plain = dict(rise_min=0.16, rise_max=0.17, fall_min=0.13, fall_max=0.14)
    derated = {key: value * (early if key.endswith("min") else late) for key, value in plain.items()}
    return ("== constraints\n" + constraints
            + "== latency plain\n" + LATENCY.format(**plain)
            + "== latency derated\n" + LATENCY.format(**derated)
            + f"== slack\nworst slack max {setup}\nworst slack min {hold}\n"
            + "== paths\nStartpoint: release_sync[0]\n")


def test_route_violations_take_the_last_iteration():
    assert route_violations(ROUTE_LOG.format(last=0), "") == 0
    assert route_violations(ROUTE_LOG.format(last=2), DRC_ENTRY * 2) == 2


def test_route_violations_must_match_the_drc_report():
    with pytest.raises(FlowError, match="lists 0"):
        route_violations(ROUTE_LOG.format(last=2), "")
    with pytest.raises(FlowError, match="lists 1"):
        route_violations(ROUTE_LOG.format(last=0), DRC_ENTRY)


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_timing_reads_slacks_and_derate():
    figures = timing(timing_report())
    assert figures["setup"] == pytest.approx(196.5151)
    assert figures["hold"] == pytest.approx(0.1224)
    assert figures["derate_pct"] == pytest.approx(5.0, abs=1e-3)


def test_negative_slack_keeps_its_sign():
    figures = timing(timing_report(setup="-0.0420", hold="-1.5000"))
    assert figures["setup"] == pytest.approx(-0.042)
    assert figures["hold"] == pytest.approx(-1.5)


def test_derate_is_the_smaller_side_in_either_order():
    assert timing(timing_report(early=0.95, late=1.10))["derate_pct"] == pytest.approx(5.0, abs=1e-3)
    assert timing(timing_report(early=0.90, late=1.05))["derate_pct"] == pytest.approx(5.0, abs=1e-3)
    assert timing(timing_report(early=0.98, late=1.10))["derate_pct"] == pytest.approx(2.0, abs=1e-3)


def test_latency_picks_the_extremes_in_either_order():
    first = LATENCY.format(rise_min=0.16, rise_max=0.17, fall_min=0.13, fall_max=0.18)
    second = LATENCY.format(rise_min=0.12, rise_max=0.19, fall_min=0.15, fall_max=0.16)
    assert latency(first) == (0.13, 0.18)
    assert latency(second) == (0.12, 0.19)


def test_missing_derate_reads_zero():
    assert timing(timing_report(early=1.0, late=1.0))["derate_pct"] == pytest.approx(0.0, abs=1e-3)


def test_ideal_clock_fails():
    text = timing_report().replace("0.160000", "0.000000").replace("0.130000", "0.000000")
    with pytest.raises(FlowError, match="latency is zero"):
        timing(text)


def test_unconstrained_logic_fails():
    with pytest.raises(FlowError, match="check_setup"):
        timing(timing_report(constraints="Warning: There are 9 unconstrained endpoints.\n"))


def test_timer_warning_fails():
    text = timing_report() + "Warning: flow/constraint.sdc line 9, port 'CLK' not found.\n"
    with pytest.raises(FlowError, match="timer reported"):
        timing(text)


def test_missing_slack_fails():
    with pytest.raises(FlowError, match="no hold slack"):
        timing(timing_report().replace("worst slack min", "worst slack"))
    with pytest.raises(FlowError, match="'slack' section"):
        timing(timing_report().replace("== slack\n", ""))


def test_garbled_report_fails():
    with pytest.raises(FlowError):
        timing("Error: 1570 No network has been linked.\n")
    with pytest.raises(FlowError):
        timing("")


def test_design_size_leaves_out_fill():
    report = ("Cell type report:                       Count       Area\n"
              "  Fill cell                              1429    5098.46\n"
              "  Sequential cell                          30    1469.66\n"
              "  Total                                  1568    7720.27\n"
              "Design area 2622 um^2 34% utilization.\n")
    assert design_size(report) == (2622.0, 139)


def test_design_size_without_area_fails():
    with pytest.raises(FlowError, match="no design area"):
        design_size("Cell type report:\n  Total   1568    7720.27\n")
