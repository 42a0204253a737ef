import re
from pathlib import Path

import numpy as np
import pytest

from tousar import convert, waves

PERIOD = 1 / 2.4e6
STEP = 2.3e-3
VDD = 1.8


def record(path, frames, kick=0.05, step=STEP):
    """Write a wrdata record of frames given as (code, residue before D0, residue before D1)."""
    dt = PERIOD / 100
    first_edge = PERIOD / 2
    end = first_edge + 12 * PERIOD * len(frames) + PERIOD
    time = np.arange(0, end, dt)
    phase = ((time - first_edge) % PERIOD) / PERIOD
    clock = np.where((time >= first_edge) & (phase < 0.5), VDD, 0.0)
    eoc = np.zeros_like(time)
    bits = np.zeros((10, time.size))
    difference = np.zeros_like(time)

    for index, (code, residue, before) in enumerate(frames):
        start = first_edge + 12 * PERIOD * index
        stop = start + 12 * PERIOD
        inside = (time >= start) & (time < stop)
        difference[inside] = np.where(time[inside] < stop - PERIOD, before, residue)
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


def test_resolve_known_answers():
    assert convert.resolve(513, 0.25 * STEP, STEP) == pytest.approx(512.75)
    assert convert.resolve(512, -0.25 * STEP, STEP) == pytest.approx(512.25)
    assert convert.resolve(512, -0.25 * STEP, 2 * STEP) == pytest.approx(512.375)


def test_resolve_clips_a_wrong_decision_to_its_cell():
    assert convert.resolve(512, 0.3 * STEP, STEP) == pytest.approx(512.5)
    assert convert.resolve(513, -0.3 * STEP, STEP) == pytest.approx(512.5)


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
    frames = [(513, 0.3 * STEP, -0.7 * STEP), (100, -0.4 * STEP, -1.4 * STEP)]
    data = waves.load_wrdata(record(tmp_path / "convert.txt", frames))
    measured = convert.frames(data, nominal_step=STEP)
    assert [code for code, _, _ in measured] == [513, 100]
    assert measured[0][1] == pytest.approx(0.3 * STEP, abs=1e-6)
    assert measured[1][1] == pytest.approx(-0.4 * STEP, abs=1e-6)
    assert measured[0][2] == pytest.approx(STEP, rel=1e-3)


def test_a_unit_step_against_its_decision_fails(tmp_path):
    frames = [(513, 0.3 * STEP, 1.3 * STEP)]
    data = waves.load_wrdata(record(tmp_path / "convert.txt", frames))
    with pytest.raises(waves.WaveformError):
        convert.frames(data, nominal_step=STEP)


def test_report_of_nine_frames(tmp_path):
    frames = []
    for code in convert.NINE_CODES:
        residue = 0.5 * STEP if code & 1 else -0.5 * STEP
        before = residue + (STEP if (code >> 1) & 1 else -STEP)
        frames.append((code, residue, before))
    data = waves.load_wrdata(record(tmp_path / "convert.txt", frames))
    figures = convert.report(convert.frames(data, nominal_step=STEP))
    assert figures["good_codes"] == 9
    assert figures["endpoint_error_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert figures["resolved_4"] == pytest.approx(512.0, abs=1e-3)


def test_report_needs_nine(tmp_path):
    with pytest.raises(waves.WaveformError):
        convert.report([(512, 0.0, STEP)])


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


def test_deck_converts_the_nine_codes():
    deck = (Path(__file__).parents[1] / "benches" / "convert.sp").read_text()
    found = {int(index): int(code) for index, code in re.findall(r"\.param code(\d)\s*=\s*(\d+)", deck)}
    assert [found[index] for index in range(9)] == list(convert.NINE_CODES)
