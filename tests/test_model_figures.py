#------------------------------------------------------------------------------
# test_model_figures.py   SFDR, match and fits of the model bench
#------------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_figures  # noqa: E402

N    = 4096
TONE = 409


def wave(bins_and_amplitudes, phase=0.3):
    k = np.arange(N)
    return sum(a * np.sin(2 * np.pi * b * k / N + phase * b) for b, a in bins_and_amplitudes)


# ---------------------------------------------------------------- SFDR
def test_pure_tone_has_no_spur_within_rounding():
    assert model_figures.sfdr_dbc(wave([(TONE, 1.0)]), TONE) > 200


def test_spur_40_db_below_the_tone():
    samples = wave([(TONE, 1.0), (3 * TONE, 0.01)])
    assert model_figures.sfdr_dbc(samples, TONE) == pytest.approx(40.0, abs=1e-6)


def test_spur_above_the_tone_reads_negative():
    samples = wave([(TONE, 0.1), (1000, 1.0)])
    assert model_figures.sfdr_dbc(samples, TONE) == pytest.approx(-20.0, abs=1e-6)


def test_largest_of_two_spurs_in_either_order():
    first = wave([(TONE, 1.0), (100, 0.01), (1500, 0.001)])
    second = wave([(TONE, 1.0), (100, 0.001), (1500, 0.01)])
    assert model_figures.sfdr_dbc(first, TONE) == pytest.approx(40.0, abs=1e-6)
    assert model_figures.sfdr_dbc(second, TONE) == pytest.approx(40.0, abs=1e-6)


def test_spur_at_half_the_rate_counts_and_dc_does_not():
    k = np.arange(N)
    nyquist = wave([(TONE, 1.0)]) + 0.01 * (-1.0) ** k
    assert model_figures.sfdr_dbc(nyquist, TONE) == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=1e-6)
    assert model_figures.sfdr_dbc(wave([(TONE, 1.0)]) + 5.0, TONE) > 200


def test_spectrum_reads_the_tone_bin_at_zero_dbc():
    relative = model_figures.spectrum_dbc(wave([(TONE, 1.0), (7, 0.1)]), TONE)
    assert len(relative) == N // 2
    assert relative[TONE - 1] == pytest.approx(0.0, abs=1e-9)
    assert relative[7 - 1] == pytest.approx(-20.0, abs=1e-6)


def test_quantised_tone_of_the_bench():
    codes = model_figures.tone_codes()
    assert len(codes) == N and min(codes) >= 0 and max(codes) <= 255
    assert max(codes) - min(codes) == pytest.approx(0.95 * 255, abs=1.5)
    assert 55 < model_figures.sfdr_dbc(codes, TONE) < 80


@pytest.mark.parametrize("samples, tone_bin", [
    ([], TONE),
    ([1.0, float("nan")] * 8, 3),
    ([1.0, 2.0] * 8, 0),
    ([1.0, 2.0] * 8, 8),
    ([0.0] * 64, 5),
    ("garbled", 3),
])
def test_sfdr_refuses_bad_input(samples, tone_bin):
    with pytest.raises(ValueError):
        model_figures.sfdr_dbc(samples, tone_bin)


# ---------------------------------------------------------------- match
def test_worst_difference_in_lsb_in_either_order():
    model = [0.350, 0.600, 0.850]
    transistor = [0.351, 0.5994, 0.850]
    assert model_figures.worst_lsb(model, transistor, 0.002) == pytest.approx(0.5)
    assert model_figures.worst_lsb(transistor, model, 0.002) == pytest.approx(0.5)
    assert model_figures.worst_lsb(model[::-1], transistor[::-1], 0.002) == pytest.approx(0.5)


def test_match_sign_does_not_hide_a_low_model():
    assert model_figures.worst_lsb([0.500], [0.503], 0.002) == pytest.approx(1.5)


@pytest.mark.parametrize("model, transistor, lsb", [
    ([0.5, 0.6], [0.5], 0.002),
    ([], [], 0.002),
    ([0.5], [float("inf")], 0.002),
    ([0.5], [0.5], 0.0),
    ([0.5], [0.5], -0.002),
])
def test_match_refuses_bad_input(model, transistor, lsb):
    with pytest.raises(ValueError):
        model_figures.worst_lsb(model, transistor, lsb)


# ---------------------------------------------------------------- fits
def test_tau_from_the_slower_step():
    assert model_figures.tau_ns(100.0, 200.0) == pytest.approx(200.0 / math.log(510))
    assert model_figures.tau_ns(200.0, 100.0) == pytest.approx(200.0 / math.log(510))


def test_dead_time_puts_the_wake_at_the_measured_time():
    tau, lsb = 30.0, 0.002
    dead = model_figures.dead_ns(800.0, tau, 0.6, 0.0, lsb)
    distance = 0.6 / (lsb / 2)
    assert dead + tau * math.log(distance) == pytest.approx(800.0)
    assert model_figures.dead_ns(10.0, tau, 0.6, 0.0, lsb) == 0.0


@pytest.mark.parametrize("args", [(0.0, 0.0), (-5.0, -5.0)])
def test_tau_refuses_no_settling(args):
    with pytest.raises(ValueError):
        model_figures.tau_ns(*args)


# ---------------------------------------------------------------- files
def test_indexed_file_reads_in_index_order(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text(" 1.0e+00  0.5\n 0.0e+00  0.25\n")
    assert model_figures.read_indexed(path, 2) == [0.25, 0.5]


@pytest.mark.parametrize("text", [
    "0 0.25\n",
    "0 0.25\n0 0.5\n",
    "0 0.25\n1 0.5 7\n",
    "0 0.25\n1.5 0.5\n",
    "0 0.25\n2 0.5\n",
    "0 0.25\n1 nan\n",
    "0 0.25\n1 volts\n",
])
def test_indexed_file_refuses_missing_or_garbled_lines(tmp_path, text):
    path = tmp_path / "levels.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        model_figures.read_indexed(path, 2)


# ---------------------------------------------------------------- tracking
def test_waveform_sampled_between_points():
    times = [0.0, 1.0, 3.0]
    values = [0.0, 2.0, -2.0]
    assert model_figures.sample_waveform(times, values, [0.5, 2.0, 3.0]) == pytest.approx([1.0, 0.0, -2.0])


def test_waveform_refuses_an_instant_outside_or_falling_times():
    with pytest.raises(ValueError):
        model_figures.sample_waveform([0.0, 1.0], [0.0, 1.0], [1.5])
    with pytest.raises(ValueError):
        model_figures.sample_waveform([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5])


def test_track_file_read_by_update_and_delay(tmp_path):
    path = tmp_path / "track.txt"
    path.write_text("1 50 0.7\n0 25 0.4\n1 25 0.6\n0 50 0.5\n")
    track = model_figures.read_track(path, 2, (25, 50))
    assert track == {25: [0.4, 0.6], 50: [0.5, 0.7]}


def test_track_file_with_a_gap_repeat_or_stray_delay_fails(tmp_path):
    path = tmp_path / "track.txt"
    for text in ("0 25 0.4\n1 25 0.6\n0 50 0.5\n",
                 "0 25 0.4\n0 25 0.4\n1 25 0.6\n0 50 0.5\n1 50 0.7\n",
                 "0 25 0.4\n1 25 0.6\n0 50 0.5\n1 60 0.7\n",
                 "0 25 0.4\n1 25 x\n0 50 0.5\n1 50 0.7\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            model_figures.read_track(path, 2, (25, 50))


def test_waveform_file_of_two_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0e+00  3.5e-01\n 1.0e-09  3.6e-01\n")
    assert model_figures.read_waveform(path) == ([0.0, 1e-9], [0.35, 0.36])
    path.write_text(" 0.0e+00  3.5e-01 1\n")
    with pytest.raises(ValueError):
        model_figures.read_waveform(path)
