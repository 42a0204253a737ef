import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "logic"))

import bench_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"


def log(tmp_path, name, failures, unknowns, checks=100, extra=""):
    path = tmp_path / name
    path.write_text(f"miss: something\n{extra}checks = {checks}\nfailures = {failures}\n"
                    f"reset_unknowns = {unknowns}\n$finish called\n")
    return str(path)


def figures(capsys):
    out = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in out if " = " in line}


def spice_file(tmp_path, extra_instance=False):
    instances = [
        "Xn001 SCAN_EN TEST_EN VSS VSS VDD VDD n000 sky130_fd_sc_hd__nand2_1",
        "Xn002 n000 n000 VSS VSS VDD VDD UP3 sky130_fd_sc_hd__nand2_1",
        "Xcode_9 CLK n000 RST_N VSS VSS VDD VDD SCAN_OUT open1 sky130_fd_sc_hd__dfrtp_1",
        "XDN_4 CLK n000 RST_N VSS VSS VDD VDD DN4 open2 sky130_fd_sc_hd__dfrtp_1",
    ]
    if extra_instance:
        instances.append("Xn003 n000 n000 VSS VSS VDD VDD UP2 sky130_fd_sc_hd__nand2_1")
    inner = tmp_path / "tousar_sar.spice"
    inner.write_text("* netlist\n.subckt tousar_sar CLK VDD VSS\n" + "\n".join(instances)
                     + "\nCwire_n000 n000 VSS 1f\n.ends tousar_sar\n"
                     + ".subckt sky130_fd_sc_hd__nand2_1 B A VGND VNB VPB VPWR Y\nX0 Y A VPWR VPB p\n.ends\n")
    outer = tmp_path / "cells.spice"
    outer.write_text(f'* The cells of bench logic\n.include "{inner}"\n')
    return str(outer)


def test_failures_add_up(tmp_path, capsys):
    logs = [log(tmp_path, "rtl.log", 2, 0), log(tmp_path, "gate.log", 3, 0)]
    assert bench_figures.main(logs) == 0
    assert figures(capsys) == {"failures": 5, "reset_unknowns": 0}


@pytest.mark.parametrize("order", [(1, 4), (4, 1)])
def test_reset_unknowns_take_the_worst_run(tmp_path, capsys, order):
    logs = [log(tmp_path, "rtl.log", 0, order[0]), log(tmp_path, "gate.log", 0, order[1])]
    assert bench_figures.main(logs) == 0
    assert figures(capsys)["reset_unknowns"] == 4


def test_figures_are_the_last_lines(tmp_path, capsys):
    bench_figures.main([log(tmp_path, "rtl.log", 0, 0)])
    last = capsys.readouterr().out.splitlines()[-2:]
    assert last == ["failures = 0", "reset_unknowns = 0"]


def test_missing_log_fails(tmp_path, capsys):
    assert bench_figures.main([log(tmp_path, "rtl.log", 0, 0), str(tmp_path / "absent.log")]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_unfinished_bench_fails(tmp_path):
    path = tmp_path / "rtl.log"
    path.write_text("checks = 10\nfailures = 0\n")
    with pytest.raises(bench_figures.BenchError, match="reset_unknowns"):
        bench_figures.read_figures(path)


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(bench_figures.BenchError, match="failures"):
        bench_figures.read_figures(log(tmp_path, "rtl.log", "x", 0))


def test_bench_without_checks_fails(tmp_path):
    with pytest.raises(bench_figures.BenchError, match="no checks"):
        bench_figures.read_figures(log(tmp_path, "rtl.log", 0, 0, checks=0))


def test_figure_printed_twice_fails(tmp_path):
    with pytest.raises(bench_figures.BenchError, match="twice"):
        bench_figures.read_figures(log(tmp_path, "rtl.log", 0, 0, extra="failures = 0\n"))


def test_matching_spice_netlist_adds_nothing(tmp_path, capsys):
    spice = spice_file(tmp_path)
    args = [log(tmp_path, "rtl.log", 0, 0), "--spice", spice, "--verilog", str(CASES / "small_netlist.v")]
    assert bench_figures.main(args) == 0
    assert figures(capsys)["failures"] == 0


def test_stale_spice_netlist_counts_as_failure(tmp_path, capsys):
    spice = spice_file(tmp_path, extra_instance=True)
    args = [log(tmp_path, "rtl.log", 0, 0), "--spice", spice, "--verilog", str(CASES / "small_netlist.v")]
    assert bench_figures.main(args) == 0
    out = capsys.readouterr().out
    assert "miss: stale SPICE netlist, sky130_fd_sc_hd__nand2_1: 3" in out
    assert "failures = 1" in out.splitlines()


def test_spice_without_the_block_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* empty\n.subckt other A B\n.ends\n")
    with pytest.raises(bench_figures.BenchError, match="no tousar_sar"):
        bench_figures.compare_netlists(path, CASES / "small_netlist.v")
