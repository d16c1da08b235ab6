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
def steps_waveform(levels, delay, tau, damping, first=1e-6, period=600e-9, end=None):
    """A waveform through the given levels, one step every period from first, on a 0.5 ns grid."""
    end = end or first + period * (len(levels) - 1)
    t = np.arange(0.0, end + 0.25e-9, 0.5e-9)
    v = np.full(t.size, float(levels[0]))
    for k in range(1, len(levels)):
        edge = first + (k - 1) * period
        inside = (t >= edge) & (t < edge + period)
        v[inside] = model_figures.second_order(t[inside] - edge, levels[k - 1], levels[k], delay, tau, damping)
    return t, v


SETTLE_LEVELS = [0.35, 0.85, 0.35, 0.5167, 0.6833, 0.35, 0.6833, 0.85, 0.5167, 0.85, 0.6833, 0.5167, 0.35]
SETTLE_EDGES = [1e-6 + 600e-9 * k for k in range(12)]


def integrated(start, final, tau, damping, until, step=1e-12):
    """Second-order response from rest, by explicit integration of its equation."""
    x, slope = start, 0.0
    for _ in range(round(until / step)):
        curve = -(2 * damping / tau) * slope - (x - final) / tau ** 2
        x, slope = x + slope * step, slope + curve * step
    return x


@pytest.mark.parametrize("damping", [0.3, 1.0, 3.0])
def test_second_order_agrees_with_its_equation(damping):
    for until in (5e-9, 20e-9):
        formula = model_figures.second_order([until], 0.2, 0.8, 0.0, 10e-9, damping)[0]
        assert formula == pytest.approx(integrated(0.2, 0.8, 10e-9, damping, until), abs=1e-4)


def test_second_order_from_rest_through_known_points():
    x = np.array([0.0, 1.0, 2.0])
    critical = model_figures.second_order(x * 10e-9, 0.0, 1.0, 0.0, 10e-9, 1.0)
    assert critical == pytest.approx(1 - (1 + x) * np.exp(-x))
    ring = math.sqrt(0.75)
    under = model_figures.second_order(x * 10e-9, 1.0, 0.0, 0.0, 10e-9, 0.5)
    assert under == pytest.approx(np.exp(-0.5 * x) * (np.cos(ring * x) + 0.5 / ring * np.sin(ring * x)))


def test_second_order_holds_for_its_delay_and_undershoots_below_critical():
    after = np.array([0.0, 4e-9, 5e-9, 15e-9])
    held = model_figures.second_order(after, 0.2, 0.8, 5e-9, 10e-9, 1.0)
    assert held[:3] == pytest.approx([0.2, 0.2, 0.2])
    assert held[3] == pytest.approx(0.8 - 0.6 * 2 * math.exp(-1))
    falling = model_figures.second_order(np.linspace(0, 1e-6, 2001), 0.8, 0.2, 0.0, 10e-9, 0.3)
    assert falling.min() < 0.2 and falling[-1] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("delay, tau, damping", [(-1e-9, 10e-9, 1.0), (0.0, 0.0, 1.0), (0.0, 10e-9, 0.0)])
def test_second_order_refuses_bad_parameters(delay, tau, damping):
    with pytest.raises(ValueError):
        model_figures.second_order([0.0, 1e-9], 0.0, 1.0, delay, tau, damping)


def test_steps_cut_at_their_edges_with_start_and_final_values():
    t, v = steps_waveform(SETTLE_LEVELS, 5e-9, 12e-9, 0.8)
    segments = model_figures.step_segments(t, v, SETTLE_EDGES, 600e-9)
    assert len(segments) == 12
    for k, (after, values, start, final) in enumerate(segments):
        assert (start, final) == pytest.approx((SETTLE_LEVELS[k], SETTLE_LEVELS[k + 1]), abs=1e-6)
        assert after[0] == 0.0 and after[-1] == pytest.approx(590e-9)
        assert values[0] == pytest.approx(SETTLE_LEVELS[k], abs=1e-6)


@pytest.mark.parametrize("change", ["nan", "falling times", "overlap", "outside", "short span"])
def test_steps_refuse_garbled_input(change):
    t, v = steps_waveform(SETTLE_LEVELS, 5e-9, 12e-9, 0.8)
    edges, span = list(SETTLE_EDGES), 600e-9
    if change == "nan":
        v[100] = float("nan")
    elif change == "falling times":
        t[100], t[101] = t[101], t[100]
    elif change == "overlap":
        edges[3] = edges[2] + 300e-9
    elif change == "outside":
        edges[-1] += 600e-9
    else:
        span = 15e-9
    with pytest.raises(ValueError):
        model_figures.step_segments(t, v, edges, span)


@pytest.mark.parametrize("delay, tau, damping", [(6e-9, 12e-9, 0.7), (0.0, 15e-9, 1.6), (15e-9, 8e-9, 0.4)])
def test_fit_returns_the_parameters_that_made_the_steps(delay, tau, damping):
    t, v = steps_waveform(SETTLE_LEVELS, delay, tau, damping)
    segments = model_figures.step_segments(t, v, SETTLE_EDGES, 600e-9)
    found_delay, found_tau, found_damping, rms = model_figures.fit_settling(segments)
    assert found_delay == pytest.approx(delay, abs=0.2e-9)
    assert found_tau == pytest.approx(tau, rel=0.02)
    assert found_damping == pytest.approx(damping, rel=0.02)
    assert rms < 1e-5


def test_fit_of_falling_steps_alone_keeps_the_sign():
    t, v = steps_waveform([0.85, 0.35, 0.85, 0.6], 3e-9, 15e-9, 0.6, period=600e-9)
    segments = model_figures.step_segments(t, v, [1e-6, 1.6e-6, 2.2e-6], 600e-9)
    falls = [segments[0], segments[2]]
    found = model_figures.fit_settling(falls)
    assert found[:3] == pytest.approx((3e-9, 15e-9, 0.6), rel=0.02, abs=0.2e-9)


def test_fit_refuses_no_steps_or_steps_that_do_not_move():
    with pytest.raises(ValueError):
        model_figures.fit_settling([])
    flat = [(np.arange(0.0, 100e-9, 1e-9), np.full(100, 0.5), 0.5, 0.5)]
    with pytest.raises(ValueError):
        model_figures.fit_settling(flat)
    broken = [(np.arange(0.0, 100e-9, 1e-9), np.full(100, float("nan")), 0.5, 0.6)]
    with pytest.raises(ValueError):
        model_figures.fit_settling(broken)


def release_waveform(pd_v=-0.02, mid_v=0.6, leave=32e-9, tau=50e-9):
    t = np.arange(0.0, 9e-6, 1e-9)
    release = 7e-6
    late = np.maximum(t - release - leave, 0.0)
    v = mid_v + (pd_v - mid_v) * np.exp(-late / tau)
    v[t < release] = pd_v
    return t, v


def test_release_dead_time_and_shape_from_the_waveform():
    t, v = release_waveform()
    dead, shape = model_figures.release_shape(t, v, 7e-6, -0.02, 0.6, 1e-3, 5e-9)
    assert dead == pytest.approx(30e-9)
    assert len(shape) == 394
    assert shape[0] == pytest.approx(1.0)
    assert shape[10] == pytest.approx(math.exp(-48e-9 / 50e-9))
    assert shape[-1] == pytest.approx(0.0, abs=1e-12)


def test_release_shape_keeps_its_sign_for_a_release_from_above():
    t, v = release_waveform(pd_v=1.0, mid_v=0.6, leave=52e-9)
    dead, shape = model_figures.release_shape(t, v, 7e-6, 1.0, 0.6, 1e-3, 5e-9)
    assert dead == pytest.approx(50e-9)
    assert shape[0] == pytest.approx(1.0) and shape[10] == pytest.approx(math.exp(-48e-9 / 50e-9))


@pytest.mark.parametrize("change", ["never leaves", "levels too close", "release outside", "nan", "no band"])
def test_release_refuses_garbled_input(change):
    t, v = release_waveform()
    release, pd_v, mid_v, band = 7e-6, -0.02, 0.6, 1e-3
    if change == "never leaves":
        v[:] = pd_v
    elif change == "levels too close":
        mid_v = pd_v + 1e-3
    elif change == "release outside":
        release = 10e-6
    elif change == "nan":
        v[7500] = float("nan")
    else:
        band = 0.0
    with pytest.raises(ValueError):
        model_figures.release_shape(t, v, release, pd_v, mid_v, band, 5e-9)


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
