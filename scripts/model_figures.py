#------------------------------------------------------------------------------
# model_figures.py   model fits, SFDR and model-against-transistor match
#------------------------------------------------------------------------------
import math

import numpy as np

# sine test
UPDATE_HZ  = 4e6
TONE_N     = 4096
TONE_BIN   = 409
TONE_SCALE = 0.95


def _finite(values, name, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: needs a non-empty list of numbers")
    if length is not None and array.size != length:
        raise ValueError(f"{name}: holds {array.size} values, not {length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds a value that is not a finite number")
    return array


# ---------------------------------------------------------------- fits
def step_segments(times, values, edges_s, span_s, before_s=10e-9, grid_s=1e-9):
    """Each step of a waveform as (seconds after its edge, values, start value, final value).

    The start value is read before_s ahead of the edge and the final value before_s ahead of
    the step's end at edge + span_s; the samples lie on a uniform grid from the edge to there."""
    t = _finite(times, "step_segments times")
    v = _finite(values, "step_segments values", length=t.size)
    edges = _finite(edges_s, "step_segments edges")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("step_segments: times must rise through at least two points")
    if not span_s > 2 * before_s > 0 or not grid_s > 0 or np.any(np.diff(edges) < span_s * (1 - 1e-9)):
        raise ValueError("step_segments: steps must be longer than twice the guard and must not overlap")
    if edges[0] - before_s < t[0] or edges[-1] + span_s - before_s > t[-1]:
        raise ValueError("step_segments: a step lies outside the waveform")
    segments = []
    for edge in edges:
        after = np.arange(0.0, span_s - before_s + grid_s / 2, grid_s)
        start, final = np.interp([edge - before_s, edge + span_s - before_s], t, v)
        segments.append((after, np.interp(edge + after, t, v), float(start), float(final)))
    return segments


def second_order(after, start, final, delay, tau, damping):
    """Step from rest at start towards final of a second-order response held for a dead time.

    The response has natural time constant tau and damping factor damping (critical at 1)."""
    if not tau > 0 or not damping > 0 or not delay >= 0:
        raise ValueError("second_order: needs a positive tau and damping and a dead time of 0 or more")
    x = np.maximum(np.asarray(after, dtype=float) - delay, 0.0) / tau
    if abs(damping - 1) < 1e-6:
        shape = (1 + x) * np.exp(-x)
    elif damping < 1:
        ring = math.sqrt(1 - damping ** 2)
        shape = np.exp(-damping * x) * (np.cos(ring * x) + damping / ring * np.sin(ring * x))
    else:
        spread = math.sqrt(damping ** 2 - 1)
        slow, fast = damping - spread, damping + spread
        shape = (fast * np.exp(-slow * x) - slow * np.exp(-fast * x)) / (fast - slow)
    return final + (start - final) * shape


def _simplex(cost, start, scale, iterations=4000, tolerance=1e-9):
    """Nelder-Mead minimum of cost from start, with a first simplex of the given scale."""
    points = [np.asarray(start, dtype=float)]
    for k in range(len(start)):
        corner = points[0].copy()
        corner[k] += scale[k]
        points.append(corner)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[k] for k in order]
        values = [values[k] for k in order]
        if values[-1] - values[0] <= tolerance * max(abs(values[0]), 1e-30):
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            grown = cost(expanded)
            points[-1], values[-1] = (expanded, grown) if grown < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            inner = centre + 0.5 * (points[-1] - centre)
            shrunk = cost(inner)
            if shrunk < values[-1]:
                points[-1], values[-1] = inner, shrunk
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [cost(point) for point in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def fit_settling(segments):
    """Dead time, time constant and damping of second_order that minimise the squared error
    over every step together, as (delay, tau, damping, rms error in volts)."""
    if not segments:
        raise ValueError("fit_settling: needs at least one step")
    after, measured, start, final = [], [], [], []
    for times, values, first, last in segments:
        times = _finite(times, "fit_settling times")
        values = _finite(values, "fit_settling values", length=times.size)
        if not (math.isfinite(first) and math.isfinite(last)):
            raise ValueError("fit_settling: start and final values must be finite")
        after.append(times)
        measured.append(values)
        start.append(np.full(times.size, first))
        final.append(np.full(times.size, last))
    after, measured = np.concatenate(after), np.concatenate(measured)
    start, final = np.concatenate(start), np.concatenate(final)
    if not np.any(np.abs(start - final) > 0):
        raise ValueError("fit_settling: no step moves")

    # delay and tau in ns, so the simplex sees numbers of one size
    def cost(point):
        delay, tau, damping = point
        if delay < 0 or tau <= 0.01 or damping <= 0.01:
            return math.inf
        return float(np.mean((second_order(after, start, final, delay * 1e-9, tau * 1e-9, damping)
                              - measured) ** 2))

    best, least = None, math.inf
    for guess in ((5.0, 20.0, 0.5), (5.0, 20.0, 1.0), (5.0, 20.0, 2.0)):
        point, value = _simplex(cost, guess, (5.0, 10.0, 0.2))
        if value < least:
            best, least = point, value
    if not math.isfinite(least):
        raise ValueError("fit_settling: no finite fit")
    return best[0] * 1e-9, best[1] * 1e-9, float(best[2]), math.sqrt(least)


def release_shape(times, values, release_s, pd_v, mid_v, band_v, step_s=5e-9):
    """Dead time and normalised shape of a power-down release.

    The dead time is the last point of the step_s grid after release_s before the output first
    leaves pd_v by more than band_v. The shape is (v - mid_v) / (pd_v - mid_v) at every grid
    point from there to the waveform's end, so it starts near 1 and ends near 0."""
    t = _finite(times, "release_shape times")
    v = _finite(values, "release_shape values", length=t.size)
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("release_shape: times must rise through at least two points")
    if not all(math.isfinite(x) for x in (release_s, pd_v, mid_v, band_v)) or not band_v > 0:
        raise ValueError("release_shape: release, levels and band must be finite, the band positive")
    if not t[0] <= release_s < t[-1] - 2 * step_s or not step_s > 0:
        raise ValueError("release_shape: the release must lie inside the waveform")
    if abs(pd_v - mid_v) <= 2 * band_v:
        raise ValueError("release_shape: the power-down level is too close to the active level")
    grid = release_s + step_s * np.arange(int((t[-1] - release_s) / step_s + 1e-9) + 1)
    level = np.interp(grid, t, v)
    left = np.nonzero(np.abs(level - pd_v) > band_v)[0]
    if left.size == 0:
        raise ValueError("release_shape: the output never leaves its power-down level")
    first = max(int(left[0]) - 1, 0)
    shape = (level[first:] - mid_v) / (pd_v - mid_v)
    return float(first * step_s), shape.tolist()


# ---------------------------------------------------------------- stimulus
def tone_codes(n=TONE_N, cycles=TONE_BIN, scale=TONE_SCALE):
    """Codes of a coherent sine at scale times half the code range, about midscale."""
    if not 0 < cycles < n / 2 or not 0 < scale <= 1:
        raise ValueError("tone_codes: cycles must lie below n/2 and scale in (0, 1]")
    k = np.arange(n)
    wave = 127.5 + scale * 127.5 * np.sin(2 * np.pi * cycles * k / n)
    return [int(c) for c in np.clip(np.round(wave), 0, 255)]


# ---------------------------------------------------------------- figures
def spectrum_dbc(samples, tone_bin):
    """Power of every bin from 1 to n/2 relative to the tone, in dBc (the tone's own bin is 0 dB)."""
    x = _finite(samples, "spectrum_dbc")
    n = x.size
    if n < 8 or not 0 < tone_bin < n // 2:
        raise ValueError("spectrum_dbc: the tone bin must lie between DC and n/2")
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    # one-sided: the bin at half the rate has no mirror, so it holds its power once
    if n % 2 == 0:
        power[-1] /= 2
    if not power[tone_bin] > 0:
        raise ValueError("spectrum_dbc: no power in the tone bin")
    return 10 * np.log10(np.maximum(power[1:], 1e-300) / power[tone_bin])


def sfdr_dbc(samples, tone_bin):
    """Tone over the largest other bin from DC (excluded) to half the sample rate, coherent, no window."""
    relative = spectrum_dbc(samples, tone_bin)
    spurs = np.delete(relative, tone_bin - 1)
    return float(-spurs.max())


def worst_lsb(model_v, transistor_v, lsb_v):
    """Largest |model - transistor| over paired samples, in LSB."""
    if not lsb_v > 0:
        raise ValueError("worst_lsb: the LSB must be positive")
    model = _finite(model_v, "worst_lsb model")
    transistor = _finite(transistor_v, "worst_lsb transistor", length=model.size)
    return float(np.max(np.abs(model - transistor)) / lsb_v)


def sample_waveform(times, values, at):
    """A waveform's value at each instant of at, linear between its points; at must lie inside it."""
    t = _finite(times, "sample_waveform times")
    v = _finite(values, "sample_waveform values", length=t.size)
    where = _finite(at, "sample_waveform at")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("sample_waveform: times must rise through at least two points")
    if where.min() < t[0] or where.max() > t[-1]:
        raise ValueError("sample_waveform: an instant lies outside the waveform")
    return np.interp(where, t, v).tolist()


# ---------------------------------------------------------------- files
def _rows(path, columns, form):
    """Line number and words of every non-blank line, each of exactly `columns` words."""
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise ValueError(f"{path}:{number}: expected '{form}'")
            yield number, words


def read_track(path, updates, delays_ns):
    """Values of 'update delay_ns value' lines as {delay: [value of update 0 .. updates-1]}, each once."""
    values = {}
    for number, words in _rows(path, 3, "update delay_ns value"):
        update, delay, value = (float(word) for word in words)
        if update != int(update) or not 0 <= update < updates or round(delay) not in delays_ns:
            raise ValueError(f"{path}:{number}: update {words[0]} or delay {words[1]} out of range")
        key = (int(update), round(delay))
        if key in values or not math.isfinite(value):
            raise ValueError(f"{path}:{number}: repeated or unreadable sample")
        values[key] = value
    if len(values) != updates * len(delays_ns):
        raise ValueError(f"{path}: {len(values)} samples, not {updates * len(delays_ns)}")
    return {delay: [values[(k, delay)] for k in range(updates)] for delay in delays_ns}


def read_waveform(path):
    """Times and values of a two-column waveform file (ngspice wrdata)."""
    times, values = [], []
    for _, words in _rows(path, 2, "time value"):
        times.append(float(words[0]))
        values.append(float(words[1]))
    return times, values


def read_indexed(path, count):
    """Values of 'index value' lines, in index order; every index from 0 to count-1 exactly once."""
    values = {}
    for number, words in _rows(path, 2, "index value"):
        place, value = float(words[0]), float(words[1])
        index = int(place)
        if index != place or not math.isfinite(value):
            raise ValueError(f"{path}:{number}: index {words[0]} or value {words[1]} unreadable")
        if index in values or not 0 <= index < count:
            raise ValueError(f"{path}:{number}: index {index} repeated or out of range")
        values[index] = value
    if len(values) != count:
        raise ValueError(f"{path}: {len(values)} values, not {count}")
    return [values[i] for i in range(count)]
