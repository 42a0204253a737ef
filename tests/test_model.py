import os
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from model import blocks, spice
from model import tousar as model
from tousar import cdac, energy, netlist, waves

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "model"
ARRAY_CASES = ROOT / "tests" / "cases" / "array"
UNIT = 10e-15
VREF, VCM = 1.2, 0.6
LSB = VREF / 512


def array_text(weights=None, top_load="30f", bottom_load="0.5f"):
    """A binary array's extraction: 2^g units a group on each side, a dummy unit a side to VCM,
    and wiring from every plate to VSS."""
    weights = weights or [2 ** group for group in range(9)]
    lines = [".subckt tousar_cdac TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 "
             "BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VCM VSS"]
    count = 0
    for side in "PN":
        for group, units in enumerate(weights):
            for _ in range(units):
                lines.append(f"X{count} TOP{side} B{side}{group} sky130_fd_pr__cap_mim_m3_1 w=2 l=2")
                count += 1
        lines.append(f"X{count} TOP{side} VCM sky130_fd_pr__cap_mim_m3_1 w=2 l=2")
        count += 1
        if top_load:
            lines.append(f"Ctop{side} TOP{side} VSS {top_load}")
        if bottom_load:
            for group in range(9):
                lines.append(f"Cb{side}{group} B{side}{group} VSS {bottom_load}")
    lines.append(".ends tousar_cdac")
    return "\n".join(lines) + "\n"


def binary_array(weights=None):
    """The same array without wiring, built from its counted units."""
    weights = weights or [2 ** group for group in range(9)]
    units = Counter()
    for side in "PN":
        for group, count in enumerate(weights):
            units[(f"TOP{side}", f"B{side}{group}")] = count
        units[(f"TOP{side}", "VCM")] = 1
    return model.array_of(netlist.Capacitors(units, Counter(), ("2", "2"), frozenset()), UNIT)


def ideal_array():
    return binary_array()


def centres(codes):
    return (np.asarray(codes) - 511.5) * LSB


# Array

def test_binary_array_is_read_by_group():
    array = model.parse_array(array_text(), UNIT)
    assert [array.weight("P", group) for group in range(9)] == pytest.approx([2 ** g * UNIT for g in range(9)])
    assert array.units["N"] == [2 ** group for group in range(9)]
    assert array.array_capacitance("P") == pytest.approx(512 * UNIT + 30e-15)
    assert array.own("P") == pytest.approx(512 * UNIT)
    assert array.parasitic == pytest.approx({"P": 30e-15, "N": 30e-15})
    assert array.size == ("2", "2")


def test_bottom_plate_loads_are_kept_apart_from_the_top():
    array = model.parse_array(array_text(), UNIT)
    assert array.bottom_parasitic["P"] == pytest.approx(np.full(9, 0.5e-15))
    assert array.array_capacitance("N") == pytest.approx(512 * UNIT + 30e-15)


def test_a_missing_extraction_fails_clearly(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read the array's netlist"):
        model.read_array(tmp_path / "cells.spice", UNIT)


def test_a_schematic_array_fails():
    with pytest.raises(model.ModelError, match="no wiring capacitance"):
        model.parse_array(array_text(top_load=0, bottom_load=0), UNIT)
    with pytest.raises(model.ModelError, match="no wiring capacitance"):
        model.parse_array((ROOT / "analog" / "tousar_cdac.spice").read_text(), UNIT)


def test_an_array_without_a_group_fails():
    text = array_text().replace("TOPP BP3 ", "TOPP VSS ")
    with pytest.raises(model.ModelError, match="side P"):
        model.parse_array(text, UNIT)


def test_top_plate_figures_of_the_flat_core():
    array = model.parse_array((ARRAY_CASES / "flat_core.spice").read_text(), UNIT)
    own = 11 * UNIT + 2.3e-15
    assert array.own("P") == pytest.approx(own)
    figures, named = model.top_plate_figures(array, 100e-15)
    assert figures["top_plate_parasitic_extracted_p_ff"] == pytest.approx(40.843)
    assert figures["top_plate_parasitic_extracted_n_ff"] == pytest.approx(40.324)
    assert figures["top_plate_parasitic_extracted_p_pct"] == pytest.approx(100 * 40.843e-15 / own)
    assert figures["top_plate_parasitic_n_pct"] == pytest.approx(100 * 140.324e-15 / own)
    assert figures["top_plate_coupling_worst_ff"] == pytest.approx(0.031)
    assert figures["top_plate_coupling_clkc_topp_ff"] == pytest.approx(0.031)
    assert len([name for name in figures if name.startswith("top_plate_coupling_") and name.count("_top")]) == 44
    assert named.startswith("top-plate coupling: worst from CLKC to TOPP, and from the gate's drive ")


def test_the_array_alone_gives_no_coupling_figure():
    figures, named = model.top_plate_figures(model.parse_array(array_text(), UNIT), 150e-15)
    assert "top_plate_coupling_worst_ff" not in figures
    assert "no clocked or data net" in named
    assert figures["top_plate_parasitic_p_pct"] == pytest.approx(100 * 180e-15 / (512 * UNIT))


# Steps and conversion

def test_steps_of_an_ideal_array_are_binary():
    dac = model.steps(ideal_array(), VREF, VCM, 0.0)
    assert dac[:, 1] == pytest.approx(-LSB * 2 ** np.arange(9))
    assert dac[:, 0] == pytest.approx(LSB * 2 ** np.arange(9))


def test_top_plates_keep_their_common_mode():
    array = ideal_array()
    for group in range(9):
        for decision in (0, 1):
            assert model.common_mode_step(array, group, decision, VREF, VCM, 0.0) == pytest.approx(0.0, abs=1e-12)
    moved = model.plate_moves(array, 8, 1, VREF, VCM, 0.0)
    assert moved["P"] == pytest.approx(-VCM / 2)
    assert moved["N"] == pytest.approx((VREF - VCM) / 2)


def test_ideal_array_gives_every_code():
    dac = model.steps(ideal_array(), VREF, VCM, 0.0)
    codes = np.arange(1024)
    found, resolved = model.convert(centres(codes), dac, 0.0)
    assert np.array_equal(found, codes)
    assert resolved == pytest.approx(codes, abs=1e-9)


def test_a_swapped_weight_is_seen():
    weights = [2 ** group for group in range(9)]
    weights[7], weights[8] = weights[8], weights[7]
    dac = model.steps(binary_array(weights), VREF, VCM, 0.0)
    found, _ = model.convert(centres(np.arange(1024)), dac, 0.0)
    assert np.sum(found != np.arange(1024)) > 100
    _, worst, _ = cdac.dnl(model.transition_steps(dac))
    assert worst > 100


def test_known_gain_and_offset_are_reproduced():
    array = ideal_array()
    extra = 0.03 * array.array_capacitance("P")
    threshold = 1e-3
    dac = model.steps(array, VREF, VCM, extra)
    unit = LSB / 1.03
    assert np.abs(dac[0]) == pytest.approx([unit, unit])
    vid = np.array([-0.9, -0.3, 0.2, 0.9])
    errors = model.code_errors(vid, vid, dac, threshold, VREF)
    expected = (vid - threshold) / unit - vid / LSB
    assert errors == pytest.approx(expected, abs=0.01)
    assert errors[-1] == pytest.approx(0.03 * 0.9 / LSB - threshold / unit, abs=0.01)


def test_fit_recovers_the_extra_capacitance():
    array = ideal_array()
    measured = np.abs(model.steps(array, VREF, VCM, 150e-15))
    assert model.fit_extra(array, measured, VREF, VCM) == pytest.approx(150e-15, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.fit_extra(array, 10 * measured, VREF, VCM)


def test_full_scale_is_half_the_range():
    dac = model.steps(ideal_array(), VREF, VCM, 0.0)
    assert model.full_scale(dac) == pytest.approx(VREF)


# Sampling

def test_sampling_polynomial_and_slope():
    vid = np.linspace(-1, 1, 9)
    coefficients = model.fit_sampling(vid, 0.001 + 1.006 * vid + 0.002 * vid ** 3)
    assert coefficients == pytest.approx([0.001, 1.006, 0.0, 0.002], abs=1e-9)
    held = model.sampled_value(coefficients, 0.5, slope=1e6, slope_coefficients=[-1e-9])
    assert held == pytest.approx(0.001 + 0.503 + 0.00025 - 1e-3)
    with pytest.raises(model.ModelError):
        model.fit_sampling([0.1, 0.2, 0.3], [0.1, 0.2, 0.3])


# Linearity and spectrum

def test_sndr_of_an_ideal_converter():
    dac = model.steps(ideal_array(), VREF, VCM, 0.0)
    value, _ = model.coherent_sine(10 ** (-0.5 / 20) * model.full_scale(dac))
    codes, _ = model.convert(value, dac, 0.0)
    assert model.sndr(codes) == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.5)


def test_noise_lowers_the_sndr():
    dac = model.steps(ideal_array(), VREF, VCM, 0.0)
    value, _ = model.coherent_sine(10 ** (-0.5 / 20) * model.full_scale(dac))
    codes, _ = model.convert(value, dac, 0.0, noise=2 * LSB, rng=np.random.default_rng(1))
    assert model.sndr(codes) < 56


def test_sampled_charge_noise_is_kt_over_c():
    # 4.73 pF a side at 27 C holds 41.8 uV of differential charge noise
    assert model.sampled_charge_noise(4.73e-12, 4.73e-12, 27.0) == pytest.approx(41.8e-6, rel=0.01)
    assert model.sampled_charge_noise(1e-12, 3e-12, 27.0) == pytest.approx(
        np.sqrt(1.380649e-23 * 300.15 * (1 / 1e-12 + 1 / 3e-12)))
    assert model.sampled_charge_noise(3e-12, 1e-12, 27.0) == model.sampled_charge_noise(1e-12, 3e-12, 27.0)
    assert model.sampled_charge_noise(4.73e-12, 4.73e-12, -40.0) < model.sampled_charge_noise(
        4.73e-12, 4.73e-12, 105.0)


def test_sampled_charge_noise_needs_a_capacitance():
    with pytest.raises(model.ModelError):
        model.sampled_charge_noise(0.0, 4.73e-12, 27.0)
    with pytest.raises(model.ModelError):
        model.sampled_charge_noise(4.73e-12, -1e-12, 27.0)


def test_decision_noise_adds_in_quadrature():
    assert model.decision_noise(3e-4, 4e-4) == pytest.approx(5e-4)
    assert model.decision_noise(4e-4, 3e-4) == pytest.approx(5e-4)
    assert model.decision_noise(2e-4, 0.0) == pytest.approx(2e-4)


def test_sndr_of_a_flat_record_fails():
    with pytest.raises(model.ModelError):
        model.sndr(np.full(4096, 512))


def test_dnl_draws_are_seeded_and_grow_with_sigma():
    array = ideal_array()
    none = model.dnl_draws(array, 0.0, VREF, VCM, 0.0, draws=5)
    assert none == pytest.approx(np.zeros(5), abs=1e-9)
    first = model.dnl_draws(array, 0.01, VREF, VCM, 0.0, draws=20, seed=3)
    again = model.dnl_draws(array, 0.01, VREF, VCM, 0.0, draws=20, seed=3)
    larger = model.dnl_draws(array, 0.02, VREF, VCM, 0.0, draws=20, seed=3)
    assert np.array_equal(first, again)
    assert larger.max() == pytest.approx(2 * first.max(), rel=0.05)


def test_unit_sigma_of_the_kit_coefficient():
    assert model.unit_sigma(4.7e-3, 2, 2, 0.15) == pytest.approx(4.7e-3 / 2.15)


# Agreement

def test_agreement_takes_the_worst_input_in_either_order():
    vid = centres([100, 500, 900])
    ideal = model.ideal_code(vid, VREF)
    transistors = ideal + [0.1, 0.2, 0.3]
    predicted = ideal + [0.1, -0.2, 0.0]
    delta, errors, model_errors = model.agreement(vid, transistors, predicted, VREF)
    assert delta == pytest.approx(0.4)
    assert errors == pytest.approx([0.1, 0.2, 0.3])
    reversed_delta, _, _ = model.agreement(vid[::-1], transistors[::-1], predicted[::-1], VREF)
    assert reversed_delta == pytest.approx(0.4)


def test_agreement_sees_gain_that_an_endpoint_fit_removes():
    vid = centres([88, 512, 936])
    ideal = model.ideal_code(vid, VREF)
    transistors = 511.5 + (ideal - 511.5) * 0.97
    delta, _, _ = model.agreement(vid, transistors, ideal, VREF)
    assert delta == pytest.approx(0.03 * (936 - 511.5), rel=1e-6)


def test_agreement_fails_on_garbled_input():
    with pytest.raises(model.ModelError):
        model.agreement([0.1, 0.2], [1.0], [1.0, 2.0], VREF)
    with pytest.raises(model.ModelError):
        model.agreement([0.1], [float("nan")], [1.0], VREF)


# VREF energy

def test_vref_energy_adds_the_bottom_plates():
    assert model.vref_energy(1.0, 0.0, 1.0, 0.5) == pytest.approx(energy.closed_form_ideal())
    assert model.vref_energy(1.0, 2.0, 1.0, 0.5) - model.vref_energy(1.0, 0.0, 1.0, 0.5) == pytest.approx(1.0)
    assert model.vref_energy(0.0, 2.0, 1.0, 0.25) == pytest.approx(1.5)


# Block runs

def gain_waves(steps, inputs, first_high=True):
    """Differential top plates that hold each input and then step by the given groups."""
    time = np.linspace(0, blocks.FIRST_EDGE + len(inputs) * blocks.FRAME, 200001)
    value = np.zeros_like(time)
    for frame, held in enumerate(inputs):
        evaluations = np.array(blocks.evaluation_times(frame)) + blocks.SETTLE_MARGIN
        start = evaluations[0] - 2 * blocks.CLOCK
        level = held
        inside = (time >= start) & (time < evaluations[0])
        value[inside] = level
        for index in range(10):
            end = evaluations[index + 1] if index < 9 else start + blocks.FRAME
            inside = (time >= evaluations[index]) & (time < end)
            if index < 9:
                group = 8 - index
                falls = (frame % 2 == 0) == first_high
                level = level + (-1 if falls else 1) * steps[group]
            value[inside] = level
    return {"time": time, "v(xanalog.topp)": value / 2, "v(xanalog.topn)": -value / 2}


def test_gain_run_reads_held_inputs_and_steps():
    steps = LSB * 2 ** np.arange(9) * 0.97
    inputs = (0.95, -0.95, 0.45, -0.45)
    held, measured = blocks.gain_figures(gain_waves(steps, inputs), inputs)
    assert held == pytest.approx(inputs, abs=1e-6)
    assert measured[:, 0] == pytest.approx(steps, rel=1e-4)
    assert measured[:, 1] == pytest.approx(steps, rel=1e-4)


def test_gain_run_fails_on_a_step_against_its_decision():
    steps = LSB * 2 ** np.arange(9)
    inputs = (0.95, -0.95)
    data = gain_waves(steps, inputs, first_high=False)
    with pytest.raises(waves.WaveformError):
        blocks.gain_figures(data, inputs)


def test_sampling_run_recovers_gain_and_delay():
    frames = blocks.SINE_FRAMES
    when = blocks.FIRST_EDGE + np.arange(frames) * blocks.FRAME + blocks.SAMPLE_FALL
    value, slope = blocks.sine_at(when)
    held = 1.005 * value + 0.002 * value ** 3 - 1e-9 * slope
    time = np.linspace(0, blocks.FIRST_EDGE + frames * blocks.FRAME, 100001)
    trace = np.zeros_like(time)
    for frame in range(frames):
        start = blocks.FIRST_EDGE + frame * blocks.FRAME
        trace[(time >= start) & (time < start + blocks.FRAME)] = held[frame]
    data = {"time": time, "v(xanalog.topp)": trace / 2, "v(xanalog.topn)": -trace / 2}
    polynomial, slope_terms, residual = blocks.sampling_figures(data)
    assert polynomial == pytest.approx([0.0, 1.005, 0.0, 0.002], abs=1e-6)
    assert slope_terms[0] == pytest.approx(-1e-9, rel=1e-3)
    assert residual < 1e-9


# SPICE runs

def test_figures_of_a_log():
    found = spice.figures("noise here\nunit_capacitance_ff = 9.245\noffset_mv = -1.5e-1\nx = nan\n")
    assert spice.figure(found, "unit_capacitance_ff", "log") == pytest.approx(9.245)
    assert spice.figure(found, "offset_mv", "log") == pytest.approx(-0.15)
    with pytest.raises(spice.SpiceError):
        spice.figure(found, "missing", "log")
    with pytest.raises(spice.SpiceError):
        spice.figure(found, "x", "log")


def test_kit_parameters_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {CASES / 'models_global.spice'}\n.include {CASES / 'parameters_cap.spice'}\n")
    assert spice.kit_parameter(str(header), "sw_mm_cmim") == pytest.approx(4.7e-3)
    assert spice.kit_parameter(str(header), "sw_cap_mim_dw") == pytest.approx(1.5e-7)
    with pytest.raises(spice.SpiceError):
        spice.kit_parameter(str(header), "sw_cap_mim_ca")


def test_block_runs_need_sign_off(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError, match="SIGNOFF_HEADER"):
        spice.environment()


def test_compose_reads_includes(tmp_path):
    (tmp_path / "part.sp").write_text("R1 a b 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\n.include part.sp\nC1 a 0 $ROOT\n")
    text = spice.compose(str(deck), "h.spice", "n.spice", str(tmp_path))
    lines = text.splitlines()
    assert lines[:3] == ["Title line", ".include h.spice", ".include n.spice"]
    assert "R1 a b 1k" in lines and f"C1 a 0 {tmp_path}" in lines
    with pytest.raises(spice.SpiceError):
        spice.compose(str(tmp_path / "none.sp"), "h", "n", str(tmp_path))


def test_replayed_draw_is_the_worst_of_the_sequence():
    array = ideal_array()
    worst = model.dnl_draws(array, 0.01, VREF, VCM, 0.0, draws=6, seed=3)
    index = int(worst.argmax())
    values, _ = model.linearity(model.replay_draw(array, 0.01, index, seed=3), VREF, VCM, 0.0)
    assert np.abs(values).max() == pytest.approx(worst.max(), rel=1e-12)
    other, _ = model.linearity(model.replay_draw(array, 0.01, (index + 1) % 6, seed=3), VREF, VCM, 0.0)
    assert np.abs(other).max() != pytest.approx(worst.max(), rel=1e-12)


def test_inl_of_an_ideal_array_is_flat():
    dnl, inl = model.linearity(ideal_array(), VREF, VCM, 0.0)
    assert dnl.size == 2 ** model.BITS - 2
    assert np.abs(inl).max() == pytest.approx(0.0, abs=1e-9)


def test_corner_values_must_be_set(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "1.2")
    assert spice.corner_value("SIGNOFF_VREF") == pytest.approx(1.2)
    monkeypatch.setenv("SIGNOFF_VREF", "1.2 V")
    with pytest.raises(spice.SpiceError):
        spice.corner_value("SIGNOFF_VREF")
    monkeypatch.delenv("SIGNOFF_VREF")
    with pytest.raises(spice.SpiceError):
        spice.corner_value("SIGNOFF_VREF")


# Balance run

def balance_waves(finals):
    """Differential top plates that sit at each frame's final residue."""
    time = np.linspace(0, blocks.FIRST_EDGE + len(finals) * blocks.FRAME, 20001)
    value = np.zeros_like(time)
    for frame, final in enumerate(finals):
        start = blocks.FIRST_EDGE + frame * blocks.FRAME
        value[(time >= start) & (time < start + blocks.FRAME)] = final
    return {"time": time, "v(xanalog.topp)": value / 2, "v(xanalog.topn)": -value / 2}


def test_balanced_value_takes_off_the_model_moves():
    dac = model.steps(ideal_array(), VREF, VCM, 0.0)
    codes = (700, 300)
    finals = (0.3 * LSB, -0.2 * LSB)
    balanced = blocks.balanced_values(balance_waves(finals), codes, dac)
    for code, final, value in zip(codes, finals, balanced):
        moved = sum(dac[group][(code >> (group + 1)) & 1] for group in range(model.GROUPS))
        assert value == pytest.approx(final - moved, abs=1e-9)
    # the balanced value of a code's centre sits half an LSB from its lower edge, on the right side
    assert balanced[0] > 0 > balanced[1]
    assert model.ideal_code(balanced[0], VREF) == pytest.approx(700, abs=1)
    assert model.ideal_code(balanced[1], VREF) == pytest.approx(300, abs=1)


def test_balance_that_never_settled_fails():
    dac = model.steps(ideal_array(), VREF, VCM, 0.0)
    with pytest.raises(waves.WaveformError):
        blocks.balanced_values(balance_waves((5 * LSB,)), (512,), dac)


def test_balance_sources_follow_each_code():
    lines = blocks.balance_sources([0.5, -0.5], [0b1000000000, 0b0000000010], 1.8, 0.6)
    sources = {line.split()[0]: line for line in lines}
    assert set(sources) == {"Vinp", "Vinn"} | {f"V{kind}{group}" for kind in ("up", "dn") for group in range(9)}

    def pulses(name):
        values = [float(value) for value in sources[name].split("pwl(")[1].rstrip(")").split()]
        times, levels = values[0::2], values[1::2]
        assert times == sorted(times)
        return [time for time, level, before in zip(times[1:], levels[1:], levels) if level > before]

    # group 8 falls in frame 0 and rises in frame 1, group 0 the other way round
    assert len(pulses("Vdn8")) == 1 and pulses("Vdn8")[0] < blocks.FRAME
    assert len(pulses("Vup8")) == 1 and pulses("Vup8")[0] > blocks.FRAME
    assert len(pulses("Vdn0")) == 1 and pulses("Vdn0")[0] > blocks.FRAME
    assert pulses("Vdn8")[0] < pulses("Vup0")[0]
    assert "0.85" in sources["Vinp"].split()[4] and "0.35" in sources["Vinn"].split()[4]


def test_balance_sources_need_an_input_for_each_code():
    with pytest.raises(ValueError):
        blocks.balance_sources([0.5], [512, 513], 1.8, 0.6)


def test_bend_of_known_transfers():
    span = 1.2
    assert model.bend([0.0, 1.0], span, VREF) == pytest.approx(0.0, abs=1e-12)
    assert model.bend([0.0, 1.0, 0.0, 0.01], span, VREF) == pytest.approx(3 * 0.01 * span ** 3 / 8 / LSB)
    assert model.bend([0.0, 1.0, 0.0, -0.01], span, VREF) == pytest.approx(3 * 0.01 * span ** 3 / 8 / LSB)
    assert model.bend([0.0, 1.0, 0.002], span, VREF) == pytest.approx(3 * 0.002 * span ** 2 / 4 / LSB)


def test_centre_inputs_convert_to_their_codes():
    dac = model.steps(ideal_array(), VREF, VCM, 0.0)
    codes = (3, 300, 511, 512, 701, 1020)
    for held in ([0.0, 1.0], [0.001, 1.01, 0.0, 0.003]):
        inputs = model.centre_inputs(codes, dac, held)
        found, resolved = model.convert(model.sampled_value(held, inputs), dac, 0.0)
        assert list(found) == list(codes)
        assert resolved == pytest.approx(codes, abs=1e-6)


def test_cosimulation_model_is_linked_beside_the_deck(tmp_path):
    model_file = tmp_path / "Project" / "tousar_sar_cosim.vvp"
    model_file.parent.mkdir()
    model_file.write_text("vvp")
    folder = tmp_path / "run"
    folder.mkdir()
    text = f'.model logic d_cosim simulation="ivlng" sim_args=["{model_file}"] delay=1n\n'
    local = spice.local_cosim(text, str(folder))
    assert 'sim_args=["./cosim0.vvp"]' in local and "Project" not in local
    assert (folder / "cosim0.vvp").read_text() == "vvp"


def test_missing_cosimulation_model_fails(tmp_path):
    text = f'.model logic d_cosim simulation="ivlng" sim_args=["{tmp_path}/none.vvp"]\n'
    with pytest.raises(spice.SpiceError):
        spice.local_cosim(text, str(tmp_path))
