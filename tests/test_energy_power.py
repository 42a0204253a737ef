from pathlib import Path

import numpy as np
import pytest

from tousar import energy, netlist, power, waves

ROOT = Path(__file__).parents[1]
BINARY = [2 ** group for group in range(9)]


def test_closed_form_of_ten_bits():
    assert energy.closed_form_ideal() == pytest.approx(170.167, abs=1e-3)


def test_charge_count_matches_the_closed_form():
    counted = energy.mean_energy(BINARY, BINARY, vref=1.0, vcm=0.5)
    assert counted == pytest.approx(energy.closed_form_ideal(), rel=1e-9)
    assert energy.mean_energy(BINARY, BINARY, vref=2.0, vcm=1.0) == pytest.approx(4 * counted)


def test_a_swapped_weight_moves_a_conversion():
    swapped = list(BINARY)
    swapped[8], swapped[7] = swapped[7], swapped[8]
    ideal = energy.conversion_energy(700, BINARY, BINARY, vref=1.0, vcm=0.5)
    moved = energy.conversion_energy(700, swapped, swapped, vref=1.0, vcm=0.5)
    assert abs(moved - ideal) > 0.05 * ideal


def test_bottom_plate_parasitic_adds_half_cv2_a_group():
    cb = (np.full(9, 0.1), np.full(9, 0.1))
    with_cb = energy.mean_energy(BINARY, BINARY, vref=1.0, vcm=0.5, bottom_parasitic=cb)
    assert with_cb - energy.closed_form_ideal() == pytest.approx(9 * 0.5 * 0.1)


def test_first_decision_direction():
    # code 1023 keeps the P plates going to ground, so VREF feeds only the N side
    only_n = energy.conversion_energy(1023, BINARY, [0.0] * 9, vref=1.0, vcm=0.5)
    only_p = energy.conversion_energy(1023, [0.0] * 9, BINARY, vref=1.0, vcm=0.5)
    assert only_n == pytest.approx(0.0)
    assert only_p > 50


def test_bin_centres_stand_for_the_mean():
    # four bins of 256 codes read 1.57% above the mean of every code
    mean = energy.mean_energy(BINARY, BINARY, vref=1.0, vcm=0.5)
    bins = energy.mean_energy(BINARY, BINARY, codes=power.BIN_CODES, vref=1.0, vcm=0.5)
    assert bins / mean - 1 == pytest.approx(0.0157, abs=0.0005)


def test_bad_codes_and_weights_fail():
    with pytest.raises(ValueError):
        energy.conversion_energy(1024, BINARY, BINARY)
    with pytest.raises(ValueError):
        energy.conversion_energy(3, BINARY[:8], BINARY)


def test_charge_of_known_currents():
    time = np.linspace(0, 1e-6, 1001)
    assert waves.charge(time, np.full_like(time, 2e-6), 0.2e-6, 0.7e-6) == pytest.approx(1e-12)
    ramp = 1e-6 * time / 1e-6
    assert waves.charge(time, ramp, 0.0, 1e-6) == pytest.approx(0.5e-12)
    with pytest.raises(ValueError):
        waves.charge(time, ramp, 0.7e-6, 0.2e-6)
    with pytest.raises(waves.WaveformError):
        waves.charge(time, ramp, 0.0, 2e-6)


def synthetic(conversions=5, period=5e-6):
    time = np.linspace(0, (conversions + 1) * period, 20001)
    eoc = np.where(((time % period) > 0.1 * period) & ((time % period) < 0.2 * period) & (time > period), 1.8, 0.0)
    # sources deliver current, so ngspice shows it negative
    return {"time": time, "v(eoc)": eoc, "i(vvdd)": np.full_like(time, -2e-6),
            "i(vvdd_logic)": np.full_like(time, -1e-6), "i(vvref)": np.full_like(time, -0.5e-6),
            "i(vvcm)": np.full_like(time, 0.1e-6)}


def test_measure_known_supplies():
    volts = {"vdd": 1.8, "vref": 1.2, "vcm": 0.6}
    supplies, vref_energy = power.measure(synthetic(), volts)
    assert supplies["vdd"] == pytest.approx(3.6e-6, rel=1e-3)
    assert supplies["logic"] == pytest.approx(1.8e-6, rel=1e-3)
    assert supplies["vref"] == pytest.approx(0.6e-6, rel=1e-3)
    assert supplies["vcm"] == pytest.approx(-0.06e-6, rel=1e-3)
    assert vref_energy == pytest.approx(0.6e-6 * 5e-6, rel=1e-3)


def test_the_macro_has_no_logic_supply_of_its_own():
    volts = {"vdd": 1.8, "vref": 1.2, "vcm": 0.6}
    data = synthetic()
    del data["i(vvdd_logic)"]
    supplies, _ = power.measure(data, volts, supplies=power.MACRO_SUPPLIES)
    assert set(supplies) == {"vdd", "vref", "vcm"}
    assert supplies["vdd"] == pytest.approx(3.6e-6, rel=1e-3)
    with pytest.raises(waves.WaveformError):
        power.measure(data, volts)


def test_measure_needs_five_conversions():
    with pytest.raises(waves.WaveformError):
        power.measure(synthetic(conversions=4), {"vdd": 1.8, "vref": 1.2, "vcm": 0.6})


def test_report_error_is_symmetric():
    supplies = {"vdd": 3e-6, "vref": 1e-6}
    high = power.report(supplies, 2.2e-12, 2.0e-12)
    low = power.report(supplies, 1.8e-12, 2.0e-12)
    assert high["vref_energy_error_pct"] == pytest.approx(10.0)
    assert low["vref_energy_error_pct"] == pytest.approx(10.0)
    assert high["total_uw"] == pytest.approx(4.0)


def test_the_project_schematic_array_is_no_extraction():
    text = (ROOT / "analog" / "tousar_cdac.spice").read_text()
    with pytest.raises(netlist.NetlistError, match="no wiring capacitance"):
        netlist.array_weights(text)


def test_extracted_array_books_couplings_and_loads():
    array = netlist.array_weights((ROOT / "tests" / "cases" / "array" / "cdac_extracted.spice").read_text())
    assert array.units["BP1"] == 2 and array.units["BP0"] == 1
    # BP0 carries its 2 fF to BP1, BP1 that and 3 fF to substrate; BN0 faces the other top plate
    assert array.loads["BP0"] == pytest.approx(2e-15)
    assert array.loads["BP1"] == pytest.approx(5e-15)
    assert array.loads["BN0"] == pytest.approx(0.25e-15)
    assert array.loads["BN1"] == pytest.approx(3e-15)
    # the ring dummy on VSS is no unit of a group
    assert "VSS" not in array.units
    assert array.top_coupling_per_unit() == pytest.approx(1.5e-15 / 5)
    assert array.bottom_parasitic_per_conversion() == pytest.approx(0.5 * (2 + 5 + 0.25 + 3) * 1e-15)


def test_array_without_its_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="no array"):
        netlist.array_weights(".subckt other a b\n.ends\n")


def codes_record(tmp_path, codes):
    from test_convert import STEP, record, two_residues
    # a residue of a quarter step before the last decision, the unit group's step before that
    frames = [two_residues(code, 0.25 * STEP, 0.25 * STEP + (STEP if (code >> 1) & 1 else -STEP)) for code in codes]
    return waves.load_wrdata(record(tmp_path / "codes.txt", frames))


def test_codes_of_five_good_conversions(tmp_path):
    targets = (power.SETTLE_CODE,) + power.BIN_CODES
    found = [target - 15 for target in targets]
    figures = power.codes(codes_record(tmp_path, found), vref=1.2)
    assert figures["good_codes"] == 5
    assert [figures[f"code_{index}"] for index in range(5)] == found


def test_codes_count_a_conversion_out_of_order(tmp_path):
    found = [32, 128, 640, 384, 896]
    figures = power.codes(codes_record(tmp_path, found), vref=1.2)
    assert figures["good_codes"] == 3
    assert figures["code_2"] == 640 and figures["code_3"] == 384


def test_codes_need_every_conversion(tmp_path):
    with pytest.raises(waves.WaveformError, match="4 conversions"):
        power.codes(codes_record(tmp_path, [32, 128, 384, 640]), vref=1.2)
