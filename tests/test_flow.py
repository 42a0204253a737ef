import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return str(CASES / name)


def run(capsys, route, reports, allowed=("CLKC",)):
    argv = ["--route", case(route)]
    for name in allowed:
        argv += ["--unconstrained", name]
    status = figures.main(argv + [case(report) for report in reports])
    out = capsys.readouterr().out.splitlines()
    return status, {line.split(" = ")[0]: line.split(" = ")[1] for line in out if " = " in line}


def test_known_answer(capsys):
    status, found = run(capsys, "route_clean.json", ["slow.rpt", "fast.rpt"])
    assert status == 0
    assert found == {"route_violations": "0", "setup_slack_ns": "52.942", "hold_slack_ns": "0.151"}


@pytest.mark.parametrize("order", [["slow.rpt", "fast.rpt"], ["fast.rpt", "slow.rpt"]])
def test_worst_of_each_check_over_corners(capsys, order):
    status, found = run(capsys, "route_clean.json", order)
    assert status == 0
    assert float(found["setup_slack_ns"]) == pytest.approx(52.942, abs=1e-6)
    assert float(found["hold_slack_ns"]) == pytest.approx(0.151, abs=1e-6)


@pytest.mark.parametrize("order", [["slow.rpt", "fast_hold_missed.rpt"], ["fast_hold_missed.rpt", "slow.rpt"]])
def test_missed_hold_keeps_its_sign(capsys, order):
    status, found = run(capsys, "route_clean.json", order)
    assert status == 0
    assert found["hold_slack_ns"] == "-0.120"
    assert found["setup_slack_ns"] == "52.942"


def test_route_and_antenna_violations_add_up(capsys):
    status, found = run(capsys, "route_violations.json", ["slow.rpt", "fast.rpt"])
    assert status == 0
    assert found["route_violations"] == "5"


def test_only_the_three_figures_are_printed(capsys):
    status, found = run(capsys, "route_clean.json", ["slow.rpt", "fast.rpt"])
    assert status == 0
    assert sorted(found) == ["hold_slack_ns", "route_violations", "setup_slack_ns"]


@pytest.mark.parametrize("route, reports", [
    ("route_no_drc.json", ["slow.rpt", "fast.rpt"]),
    ("route_cut_short.json", ["slow.rpt", "fast.rpt"]),
    ("route_missing.json", ["slow.rpt", "fast.rpt"]),
    ("route_clean.json", ["slow.rpt", "fast_missing.rpt"]),
    ("route_clean.json", ["fast.rpt"]),
    ("route_clean.json", ["slow.rpt", "slow.rpt"]),
    ("route_clean.json", ["slow_untimed.rpt", "fast.rpt"]),
    ("route_clean.json", ["slow_garbled.rpt", "fast.rpt"]),
    ("route_clean.json", ["slow_twice.rpt", "fast.rpt"]),
    ("route_clean.json", ["slow_cut_short.rpt", "fast.rpt"]),
    ("route_clean.json", ["slow_unclocked.rpt", "fast.rpt"]),
    ("route_clean.json", ["slow_loop.rpt", "fast.rpt"]),
])
def test_missing_or_garbled_input_fails(capsys, route, reports):
    status, found = run(capsys, route, reports)
    assert status == 1
    assert found == {}


@pytest.mark.parametrize("report, reason", [
    ("slow_spef_warning.rpt", "2 warnings on reading parasitics"),
    ("slow_spef_warning_sta.rpt", "1 warnings on reading parasitics"),
    ("slow_port_warning.rpt", "port 'SCAN_OUTPUT' not found"),
    ("slow_partly_annotated.rpt", "0 drivers have no parasitics and 2 only some"),
    ("slow_unannotated.rpt", "1 drivers have no parasitics and 0 only some"),
    ("slow_annotation_cut_short.rpt", "no count of partially unannotated drivers"),
    ("slow_annotation_garbled.rpt", "Found no partially unannotated drivers."),
    ("slow_no_annotation.rpt", "0 complete parasitic annotation sections"),
])
@pytest.mark.parametrize("first", [True, False])
def test_unread_parasitics_fail(capsys, report, reason, first):
    reports = [report, "fast.rpt"] if first else ["fast.rpt", report]
    argv = ["--route", case("route_clean.json"), "--unconstrained", "CLKC"]
    status = figures.main(argv + [case(name) for name in reports])
    out = capsys.readouterr()
    assert status == 1
    assert " = " not in out.out
    assert reason in out.err


def test_unconstrained_port_must_be_named(capsys):
    status, found = run(capsys, "route_clean.json", ["slow.rpt", "fast.rpt"], allowed=())
    assert status == 1
    assert found == {}


def netlists(spice, routed="routed_buffered.v"):
    return ["--spice", case(spice), "--netlist", str(ROOT / "tests" / "cases" / "logic" / "small_netlist.v"),
            "--routed", case(routed)]


def run_routed(capsys, argv):
    status = figures.main(argv + ["--route", case("route_clean.json"), "--unconstrained", "CLKC",
                                  case("slow.rpt"), case("fast.rpt")])
    return status, capsys.readouterr()


def test_simulated_netlist_matches_the_routed_one(capsys):
    status, out = run_routed(capsys, netlists("simulated_routed.spice"))
    assert status == 0
    assert "setup_slack_ns = 52.942" in out.out.splitlines()


@pytest.mark.parametrize("spice, routed", [
    ("simulated.spice", "routed_buffered.v"),           # the synthesised netlist, without the flow's buffers
    ("simulated_stale.spice", "routed_buffered.v"),
    ("simulated_missing.spice", "routed_buffered.v"),
    ("simulated_routed.spice", "routed_missing.v"),
])
def test_other_or_missing_netlist_fails(capsys, spice, routed):
    status, out = run_routed(capsys, netlists(spice, routed))
    assert status == 1
    assert " = " not in out.out


def test_simulated_netlist_without_its_clock_buffer_fails(capsys, tmp_path):
    text = (CASES / "simulated_routed.spice").read_text()
    line = "Xclkbuf_0_CLK CLK VSS VSS VDD VDD clknet_0_CLK sky130_fd_sc_hd__clkbuf_4\n"
    assert text.count(line) == 1
    path = tmp_path / "simulated.spice"
    path.write_text(text.replace(line, ""))
    status, out = run_routed(capsys, ["--spice", str(path), "--netlist",
                                        str(ROOT / "tests" / "cases" / "logic" / "small_netlist.v"),
                                        "--routed", case("routed_buffered.v")])
    assert status == 1
    assert " = " not in out.out
    assert "sky130_fd_sc_hd__clkbuf_4: 0 in the SPICE netlist, 1 in" in out.err


def test_simulated_netlist_needs_the_routed_one(capsys):
    status, out = run_routed(capsys, ["--spice", case("simulated_routed.spice"), "--netlist",
                                        str(ROOT / "tests" / "cases" / "logic" / "small_netlist.v")])
    assert status == 1
    assert "routed netlist" in out.err


def routed(name, synthesised="small_netlist.v"):
    return ["--netlist", str(ROOT / "tests" / "cases" / "logic" / synthesised), "--routed", case(name)]


def test_routed_netlist_may_add_buffers(capsys):
    status, out = run_routed(capsys, routed("routed_buffered.v"))
    assert status == 0
    assert "hold_slack_ns = 0.151" in out.out.splitlines()


# edits of the routed case, each a slip between synthesis and the routed netlist
LOST_CELL = ("""  sky130_fd_sc_hd__dfrtp_1 \\DN[4]\\sky130_fd_sc_hd__dfrtp_1  (
    .CLK(clknet_0_CLK),
    .D(net2),
    .Q(DN[4]),
    .RESET_B(RST_N)
  );
""", "")
RESIZED = ("sky130_fd_sc_hd__nand2_1 _001_ (", "sky130_fd_sc_hd__nand2_2 _001_ (")
EXTRA_GATE = ("""  sky130_fd_sc_hd__clkdlybuf4s15_1 output1 (""", """  sky130_fd_sc_hd__nand2_1 _003_ (
    .A(_000_),
    .B(net1),
    .Y(net3)
  );
  sky130_fd_sc_hd__clkdlybuf4s15_1 output1 (""")


def edited(tmp_path, old, new):
    text = (CASES / "routed_buffered.v").read_text()
    assert text.count(old) == 1
    path = tmp_path / "routed.v"
    path.write_text(text.replace(old, new))
    return str(path)


@pytest.mark.parametrize("edit, miss", [
    (LOST_CELL, "DN[4]"),
    (RESIZED, "sky130_fd_sc_hd__nand2_2"),
    (EXTRA_GATE, "_003_"),
])
def test_routed_netlist_that_lost_or_changed_a_cell_fails(capsys, tmp_path, edit, miss):
    argv = ["--netlist", str(ROOT / "tests" / "cases" / "logic" / "small_netlist.v"),
            "--routed", edited(tmp_path, *edit)]
    status, out = run_routed(capsys, argv)
    assert status == 1
    assert " = " not in out.out
    assert miss in out.err


def test_added_buffers_read_as_lost_the_other_way_round(capsys):
    argv = ["--netlist", case("routed_buffered.v"),
            "--routed", str(ROOT / "tests" / "cases" / "logic" / "small_netlist.v")]
    status, out = run_routed(capsys, argv)
    assert status == 1
    assert "output1" in out.err and "hold2" in out.err


def test_routed_netlist_cut_short_fails(capsys, tmp_path):
    text = (CASES / "routed_buffered.v").read_text()
    path = tmp_path / "routed.v"
    path.write_text(text[:text.index("  sky130_fd_sc_hd__dlygate4sd3_1 hold2")])
    argv = ["--netlist", str(ROOT / "tests" / "cases" / "logic" / "small_netlist.v"), "--routed", str(path)]
    status, out = run_routed(capsys, argv)
    assert status == 1
    assert " = " not in out.out


@pytest.mark.parametrize("argv", [
    routed("routed_missing.v"),
    routed("routed_buffered.v", "missing_netlist.v"),
    ["--routed", case("routed_buffered.v")],
])
def test_missing_or_garbled_routed_netlist_fails(capsys, argv):
    status, out = run_routed(capsys, argv)
    assert status == 1
    assert " = " not in out.out
