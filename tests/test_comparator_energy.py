from pathlib import Path

import numpy as np
import pytest

from tousar import comparator_energy as energy
from tousar.waves import WaveformError

ROOT = Path(__file__).parents[1]
SCHEMATIC = (ROOT / "analog/tousar_comparator.spice").read_text()
SUPPLY = 1.8


def waves(parts, currents, levels=None):
    """Waveforms in which each part carries a constant current and the terminals close on it."""
    time = np.linspace(0.6e-6, 1.25e-6, 2001)
    one = np.ones_like(time)
    levels = {"xdut.tail": 1.0, "xdut.dp": 1.2, "xdut.dn": 0.9, "xdut.oa": 1.8, "xdut.ob": 0.0,
              "xdut.lp1": 1.5, "xdut.ln1": 1.5, "outp": 1.8, "outn": 0.0, "inp": 0.6, **(levels or {})}
    data = {"time": time, "vdd": SUPPLY * one, **{name: value * one for name, value in levels.items()}}
    for part, entries in parts.items():
        for vector, _, _ in entries:
            data[vector] = currents.get(part, 0.0) / len(entries) * one
    into = currents.get("tail_switch", 0.0) + currents.get("latch_pmos", 0.0)
    data["vdd#branch"] = -into * one
    data["vvss#branch"] = into * one
    for name in ("vclk#branch", "vinp#branch", "vinn#branch"):
        data[name] = 0 * one
    return data


def test_schematic_devices_found_by_their_nets():
    ports, parts = energy.roles(SCHEMATIC)
    assert ports == ["INP", "INN", "CLKC", "OUTP", "OUTN", "VDD", "VSS"]
    assert parts["tail_switch"] == [("@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[id]", "VDD", "TAIL")]
    assert sorted(parts["latch_pmos"]) == [("@m.xdut.xlpa1.msky130_fd_pr__pfet_01v8[id]", "VDD", "LP1"),
                                           ("@m.xdut.xlpb1.msky130_fd_pr__pfet_01v8[id]", "VDD", "LN1")]
    assert {vector for vector, _, _ in parts["cross_nmos"]} == {
        "@m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[id]", "@m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[id]"}
    assert parts["tail_reset"] == [("@m.xdut.xmrt.msky130_fd_pr__nfet_01v8[id]", "TAIL", "VSS")]


@pytest.mark.parametrize("device, part", [("XMTAIL ", "tail_switch"), ("XM5 ", "cross_nmos")])
def test_a_missing_device_fails(device, part):
    text = "\n".join(line for line in SCHEMATIC.splitlines() if not line.startswith(device))
    with pytest.raises(energy.EnergyError, match=part):
        energy.roles(text)


def test_tail_switch_in_two_fingers_is_one_part():
    text = SCHEMATIC.replace(".ends", "XMTAIL2 TAIL CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5\n.ends")
    _, parts = energy.roles(text)
    assert len(parts["tail_switch"]) == 2


def test_shorted_dummy_is_left_out():
    text = SCHEMATIC.replace(".ends", "XDUMMY TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8 w=9 l=0.62\n.ends")
    _, parts = energy.roles(text)
    assert all("xdummy" not in vector for entries in parts.values() for vector, _, _ in entries)


def test_known_charge_through_the_tail():
    ports, parts = energy.roles(SCHEMATIC)
    figures = energy.split(waves(parts, {"tail_switch": 1e-6, "tail_reset": 1e-6}), ports, parts)
    expected = 1e-6 * energy.PERIOD * SUPPLY * 1e12
    assert figures["energy_pj"] == pytest.approx(expected, rel=1e-3)
    assert figures["in_tail_switch_pj"] == pytest.approx(expected, rel=1e-3)
    assert figures["tail_drains_own_pj"] == pytest.approx(expected, rel=1e-3)
    assert figures["tail_drains_cap_ff"] == pytest.approx(1e-6 * energy.PERIOD / 1.0 * 1e15, rel=1e-3)
    assert figures["in_latch_pmos_pj"] == pytest.approx(0, abs=1e-9)


def test_latch_charge_goes_to_its_own_part():
    ports, parts = energy.roles(SCHEMATIC)
    figures = energy.split(waves(parts, {"latch_pmos": 2e-7, "nor_nmos": 2e-7}, {"outn": 0.3}), ports, parts)
    assert figures["in_latch_pmos_pj"] == pytest.approx(2e-7 * energy.PERIOD * SUPPLY * 1e12, rel=1e-3)
    assert figures["sr_latch_charge_fc"] == pytest.approx(2e-7 * energy.PERIOD * 1e15, rel=1e-3)


def test_reversed_channel_counts_against_the_split():
    # A tail above VDD turns the channel's current round, so the charge in is
    # no longer the tail switch's and the split does not close.
    ports, parts = energy.roles(SCHEMATIC)
    reversed_tail = waves(parts, {"tail_switch": 1e-6, "tail_reset": 1e-6}, {"xdut.tail": 2.0})
    with pytest.raises(energy.EnergyError, match="unaccounted"):
        energy.split(reversed_tail, ports, parts)


@pytest.mark.parametrize("oa, ob", [(1.8, 0.4), (0.4, 1.8)])
def test_winning_side_is_the_higher_either_way(oa, ob):
    ports, parts = energy.roles(SCHEMATIC)
    data = waves(parts, {"tail_switch": 1e-6, "tail_reset": 1e-6, "outputs_reset": 0.0},
                 {"xdut.oa": oa, "xdut.ob": ob})
    assert energy.split(data, ports, parts)["winner_end_v"] == pytest.approx(1.8)


def test_low_decision_fails():
    ports, parts = energy.roles(SCHEMATIC)
    data = waves(parts, {"tail_switch": 1e-6, "tail_reset": 1e-6}, {"outp": 0.0})
    with pytest.raises(energy.EnergyError, match="went low"):
        energy.split(data, ports, parts)


def test_short_waveform_fails():
    ports, parts = energy.roles(SCHEMATIC)
    data = waves(parts, {"tail_switch": 1e-6, "tail_reset": 1e-6})
    cut = data["time"] < 1.0e-6
    with pytest.raises(WaveformError, match="outside"):
        energy.split({name: value[cut] for name, value in data.items()}, ports, parts)


def test_missing_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert energy.main() == 1
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    (tmp_path / "energy.txt").write_text("time vdd\n1e-9 garbled\n")
    assert energy.main() == 1
    assert "error" in capsys.readouterr().out
