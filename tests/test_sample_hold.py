import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tousar import sample_hold, waves

ROOT = Path(__file__).parents[1]
VDD = 1.8
VCM = 0.6
LSB = 2.27e-3
TRACK = 833e-9
FRAME = 1333e-9
START = 20e-9
INPUTS = np.array([-0.99, -0.74, -0.5, -0.25, 0.0, 0.25, 0.5, 0.74, 0.99])


def record(errors, gain=1.01, lsb=LSB, frames=10, step=True):
    """Waveforms of ten frames: the plates track the input while SAMPLE is high
    and hold gain times it plus an error in LSB once it falls; group 8 then steps."""
    dt = 1e-9
    end = START + frames * FRAME + 500e-9
    time = np.arange(0, end, dt)
    sample = np.zeros_like(time)
    applied = np.zeros_like(time)
    held = np.zeros_like(time)
    inputs = np.concatenate(([INPUTS[-1]], INPUTS))[:frames]
    errors = np.concatenate(([0.0], errors))[:frames]

    for index in range(frames):
        begin = START + index * FRAME
        tracking = (time >= begin) & (time < begin + TRACK)
        holding = (time >= begin + TRACK) & (time < begin + FRAME)
        sample[tracking] = VDD
        applied[(time >= begin) & (time < begin + FRAME)] = inputs[index]
        held[tracking] = inputs[index]
        held[holding] = gain * inputs[index] + errors[index] * lsb
    after = time >= START + frames * FRAME
    applied[after] = inputs[-1]
    held[after] = held[np.nonzero(~after)[0][-1]]

    bottom_p = np.full_like(time, VCM)
    bottom_n = np.full_like(time, VCM)
    if step:
        moved = time >= START + (frames - 1) * FRAME + TRACK + 300e-9
        bottom_p[moved] = 0.0
        bottom_n[moved] = 1.2
        held[moved] -= 256 * lsb

    return {
        "time": time, "v(sample)": sample,
        "v(topp)": VCM + held / 2, "v(topn)": VCM - held / 2,
        "v(inp_source)": VCM + applied / 2, "v(inn_source)": VCM - applied / 2,
        "v(bp8)": bottom_p, "v(bn8)": bottom_n,
    }


def bow(size, where):
    errors = np.zeros(9)
    errors[where] = size
    return errors


def test_straight_line_reads_zero():
    figures = sample_hold.figures(record(np.zeros(9), gain=1.02))
    assert figures["endpoint_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gain"] == pytest.approx(1.02, rel=1e-6)


def test_bow_reads_its_size_in_lsb():
    figures = sample_hold.figures(record(bow(0.4, 4)))
    assert figures["endpoint_error_lsb"] == pytest.approx(0.4, rel=1e-3)
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-6)


def test_lsb_comes_from_the_step():
    figures = sample_hold.figures(record(bow(0.4, 4), lsb=2 * LSB))
    assert figures["endpoint_error_lsb"] == pytest.approx(0.4, rel=1e-3)
    assert figures["lsb_mv"] == pytest.approx(2 * LSB * 1e3, rel=1e-6)


def test_offset_and_sign_of_the_error():
    figures = sample_hold.figures(record(np.full(9, -0.3)))
    assert figures["offset_lsb"] == pytest.approx(-0.3, abs=1e-3)
    assert figures["endpoint_error_lsb"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [((0.3, 2), (-0.7, 6)), ((-0.7, 2), (0.3, 6))])
def test_worst_inner_point_in_either_order(first, second):
    errors = bow(*first) + bow(*second)
    assert sample_hold.figures(record(errors))["endpoint_error_lsb"] == pytest.approx(0.7, rel=1e-3)


def test_the_warm_up_frame_is_left_out():
    data = record(bow(0.5, 4))
    values, inputs, _ = sample_hold.held_values(data)
    assert inputs == pytest.approx(INPUTS, abs=1e-9)
    assert values.size == 9


def test_a_step_the_wrong_way_fails():
    data = record(np.zeros(9))
    data["v(bp8)"], data["v(bn8)"] = data["v(bn8)"], data["v(bp8)"]
    with pytest.raises(sample_hold.HoldError):
        sample_hold.figures(data)


def test_a_missing_frame_fails():
    with pytest.raises(sample_hold.HoldError):
        sample_hold.figures(record(np.zeros(9), frames=9))


def test_a_missing_step_fails():
    with pytest.raises(sample_hold.HoldError):
        sample_hold.figures(record(np.zeros(9), step=False))


def test_a_missing_trace_fails():
    data = record(np.zeros(9))
    del data["v(bn8)"]
    with pytest.raises(waves.WaveformError):
        sample_hold.figures(data)


def write(path, data):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "tousar.sample_hold"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_the_figure(tmp_path):
    write(tmp_path / "sample_hold.txt", record(bow(0.25, 3)))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["endpoint_error_lsb"]) == pytest.approx(0.25, rel=1e-3)


def test_post_fails_without_its_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "endpoint_error_lsb" not in result.stdout


def test_post_fails_on_a_garbled_file(tmp_path):
    write(tmp_path / "sample_hold.txt", record(np.zeros(9)))
    text = (tmp_path / "sample_hold.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "sample_hold.txt").write_text("\n".join(text) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "endpoint_error_lsb" not in result.stdout
