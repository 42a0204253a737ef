import re
from pathlib import Path

import numpy as np
import pytest

from tousar import convert, waves

PERIOD = 1 / 2.4e6
STEP = 2.3e-3
VDD = 1.8


def sar_residues(vin, step, threshold=0.0):
    """Code and residues before each decision of an ideal Vcm-based SAR."""
    residue, code, residues = vin, 0, []
    for bit in range(9, -1, -1):
        residues.append(residue)
        decision = int(residue > threshold)
        code |= decision << bit
        if bit:
            residue -= (2 * decision - 1) * 2 ** (bit - 1) * step
    return code, residues


def record(path, frames, kick=0.05):
    """Write a wrdata record of frames given as (code, residues before D9 .. D0)."""
    dt = PERIOD / 100
    first_edge = PERIOD / 2
    end = first_edge + 12 * PERIOD * len(frames) + PERIOD
    time = np.arange(0, end, dt)
    phase = ((time - first_edge) % PERIOD) / PERIOD
    clock = np.where((time >= first_edge) & (phase < 0.5), VDD, 0.0)
    eoc = np.zeros_like(time)
    bits = np.zeros((10, time.size))
    difference = np.zeros_like(time)

    for index, (code, residues) in enumerate(frames):
        start = first_edge + 12 * PERIOD * index
        stop = start + 12 * PERIOD
        for cycle in range(12):
            inside = (time >= start + cycle * PERIOD) & (time < start + (cycle + 1) * PERIOD)
            difference[inside] = residues[max(cycle - 2, 0)]
        after = time >= stop
        for bit in range(10):
            bits[bit][after] = VDD * ((code >> bit) & 1)
        eoc[(time >= stop) & (time < stop + PERIOD)] = VDD

    # comparator kickback while it evaluates, which the measurement must not see
    difference = difference + np.where(clock > 0, 0.0, kick)
    half = difference / 2
    columns = {"time": time, "v(clk)": clock, "v(eoc)": eoc,
               "v(xdut.xcore.topp)": 0.6 + half, "v(xdut.xcore.topn)": 0.6 - half}
    for bit in range(10):
        columns[f"v(dout{bit})"] = bits[bit]
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
    return path


def two_residues(code, residue, before):
    """Frame whose last two residues are given, the earlier ones equal to BEFORE."""
    return code, [before] * 9 + [residue]


def test_resolve_known_answers():
    assert convert.resolve(513, 0.25 * STEP, STEP) == pytest.approx(512.75)
    assert convert.resolve(512, -0.25 * STEP, STEP) == pytest.approx(512.25)
    assert convert.resolve(512, -0.25 * STEP, 2 * STEP) == pytest.approx(512.375)


def test_resolve_clips_a_wrong_decision_to_its_cell():
    assert convert.resolve(512, 0.3 * STEP, STEP) == pytest.approx(512.5)
    assert convert.resolve(513, -0.3 * STEP, STEP) == pytest.approx(512.5)


def test_resolve_takes_off_the_threshold():
    assert convert.resolve(512, 0.1 * STEP, STEP, threshold=0.3 * STEP) == pytest.approx(512.3)
    assert convert.resolve(513, 0.4 * STEP, STEP, threshold=0.3 * STEP) == pytest.approx(512.6)
    assert convert.resolve(513, 0.4 * STEP, STEP, threshold=-0.3 * STEP) == pytest.approx(513.2)


def test_threshold_lies_between_the_nearest_decisions():
    pairs = [(-3e-3, 0), (0.2e-3, 0), (1.6e-3, 1), (5e-3, 1), (-0.4e-3, 0)]
    threshold, low, high, disagreeing = convert.estimate_threshold(pairs)
    assert (low, high) == (0.2e-3, 1.6e-3)
    assert threshold == pytest.approx(0.9e-3)
    assert disagreeing == 0
    assert convert.estimate_threshold(pairs[::-1])[0] == pytest.approx(0.9e-3)


def test_crossed_threshold_bounds_count_the_disagreeing_decisions():
    pairs = [(-1e-3, 0), (0.6e-3, 0), (0.2e-3, 1), (2e-3, 1)]
    threshold, low, high, disagreeing = convert.estimate_threshold(pairs)
    assert (low, high) == (0.6e-3, 0.2e-3)
    assert threshold == pytest.approx(0.4e-3)
    assert disagreeing == 2


def test_threshold_needs_both_senses_and_clean_input():
    with pytest.raises(ValueError):
        convert.estimate_threshold([(1e-3, 1), (2e-3, 1)])
    with pytest.raises(ValueError):
        convert.estimate_threshold([])
    with pytest.raises(ValueError):
        convert.estimate_threshold([(float("nan"), 0), (1e-3, 1)])
    with pytest.raises(ValueError):
        convert.estimate_threshold([(0.0, 2), (1e-3, 1)])


def test_resolve_rejects_a_bad_step():
    with pytest.raises(ValueError):
        convert.resolve(512, 0.0, 0.0)


def test_endpoint_error_takes_the_worst_in_either_order():
    inputs = np.arange(9.0)
    values = 10 * inputs + 3
    values[2] += 0.2
    values[6] -= 0.6
    assert convert.endpoint_error(values, inputs) == pytest.approx(0.6)
    assert convert.endpoint_error(values[::-1], inputs[::-1]) == pytest.approx(0.6)
    tilted = values + 0.5 * inputs
    assert convert.endpoint_error(tilted, inputs) == pytest.approx(0.6)


def test_endpoint_error_needs_points():
    with pytest.raises(ValueError):
        convert.endpoint_error([1, 2], [0, 1])


def test_good_codes():
    targets = list(convert.NINE_CODES)
    assert convert.good_codes(targets, targets) == 9
    far = list(targets)
    far[3] += 60
    assert convert.good_codes(far, targets) == 8
    swapped = list(targets)
    swapped[4], swapped[5] = 619, 617
    assert convert.good_codes(swapped, targets) == 7


def test_frames_from_a_record(tmp_path):
    frames = [two_residues(513, 0.3 * STEP, -0.7 * STEP), two_residues(100, -0.4 * STEP, -1.4 * STEP)]
    data = waves.load_wrdata(record(tmp_path / "convert.txt", frames))
    measured = convert.frames(data, nominal_step=STEP)
    assert [code for code, _, _ in measured] == [513, 100]
    assert measured[0][1][-1] == pytest.approx(0.3 * STEP, abs=1e-6)
    assert measured[1][1][-1] == pytest.approx(-0.4 * STEP, abs=1e-6)
    assert measured[0][2] == pytest.approx(STEP, rel=1e-3)


def test_frames_read_the_residue_before_every_decision(tmp_path):
    code, residues = sar_residues(0.3337, STEP)
    data = waves.load_wrdata(record(tmp_path / "convert.txt", [(code, residues)]))
    (read_code, read_residues, _), = convert.frames(data, nominal_step=STEP)
    assert read_code == code
    assert read_residues == pytest.approx(residues, abs=1e-6)
    assert read_residues[0] == pytest.approx(0.3337, abs=1e-6)


def test_a_unit_step_against_its_decision_fails(tmp_path):
    frames = [two_residues(513, 0.3 * STEP, 1.3 * STEP)]
    data = waves.load_wrdata(record(tmp_path / "convert.txt", frames))
    with pytest.raises(waves.WaveformError):
        convert.frames(data, nominal_step=STEP)


def test_report_of_nine_frames(tmp_path):
    step = 1.2 / 512
    frames = [sar_residues(convert.nominal_vid(code), step) for code in convert.NINE_CODES]
    data = waves.load_wrdata(record(tmp_path / "convert.txt", frames))
    figures = convert.report(convert.frames(data, nominal_step=step))
    assert figures["good_codes"] == 9
    assert figures["endpoint_error_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert figures["resolved_4"] == pytest.approx(512.0, abs=1e-3)


def linear_converter(step, threshold):
    """The nine conversions of an ideal SAR with its own LSB and threshold."""
    return [(code, residues, step) for code, residues in
            (sar_residues(convert.nominal_vid(target), step, threshold) for target in convert.NINE_CODES)]


def test_a_linear_converter_with_a_threshold_reads_no_error():
    measured = linear_converter(2.282e-3, 0.905e-3)
    figures = convert.report(measured)
    assert figures["endpoint_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["threshold_low_mv"] < 0.905 < figures["threshold_high_mv"]
    assert figures["threshold_disagreeing"] == 0

    # the same codes resolved around zero read the clipping error
    codes = [code for code, _, _ in measured]
    untouched = [convert.resolve(code, residues[-1], step) for code, residues, step in measured]
    inputs = [convert.nominal_vid(code) for code in convert.NINE_CODES]
    assert convert.endpoint_error(untouched, inputs) > 0.3
    assert codes == sorted(codes)


def test_a_negative_threshold_reads_no_error_either():
    figures = convert.report(linear_converter(2.258e-3, -0.6e-3))
    assert figures["endpoint_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["threshold_low_mv"] < -0.6 < figures["threshold_high_mv"]


def test_report_needs_nine(tmp_path):
    with pytest.raises(waves.WaveformError):
        convert.report([(512, [0.0] * 10, STEP)])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(waves.WaveformError):
        waves.load_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk)\n0 0\n1e-9 nan\n")
    with pytest.raises(waves.WaveformError):
        waves.load_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(clk)\n0 0\n1e-9\n")
    with pytest.raises(waves.WaveformError):
        waves.load_wrdata(short)
    with pytest.raises(waves.WaveformError):
        waves.trace({"time": np.zeros(2)}, "v(eoc)")


def test_deck_takes_its_codes_from_the_runner():
    deck = (Path(__file__).parents[1] / "benches" / "convert.sp").read_text()
    assert not re.search(r"^\.param\s+code\d", deck, re.MULTILINE)
    assert "nine_codes.sp" not in [line.split()[-1] for line in deck.splitlines() if line.startswith(".include")]
    assert convert.NINE_CODES == (88, 194, 300, 406, 512, 618, 724, 830, 936)


def test_codes_deck_read_in_index_order(tmp_path):
    deck = tmp_path / "codes.sp"
    deck.write_text("* codes\n" + "".join(f".param code{index} = {100 + index}\n" for index in (8, 3, 0, 1, 2, 4, 5, 6, 7)))
    assert convert.read_codes(deck) == tuple(100 + index for index in range(9))


def test_codes_deck_missing_or_short_fails(tmp_path):
    with pytest.raises(OSError):
        convert.read_codes(tmp_path / "absent.sp")
    short = tmp_path / "short.sp"
    short.write_text("".join(f".param code{index} = 5\n" for index in range(8)))
    with pytest.raises(ValueError):
        convert.read_codes(short)
    garbled = tmp_path / "garbled.sp"
    garbled.write_text("".join(f".param code{index} = x{index}\n" for index in range(9)))
    with pytest.raises(ValueError):
        convert.read_codes(garbled)
