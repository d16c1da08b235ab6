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
def tau_ns(step_up_ns, step_down_ns, swing_lsb=255.0, band_lsb=0.5):
    """One time constant whose full-scale step enters the band when the slower transistor step does."""
    slower = max(step_up_ns, step_down_ns)
    if not slower > 0 or not swing_lsb > band_lsb > 0:
        raise ValueError("tau_ns: settling times and swing must be positive")
    return slower / math.log(swing_lsb / band_lsb)


def dead_ns(wake_ns, tau, mid_v, release_v, lsb_v, band_lsb=0.5):
    """Dead time after release, so that the model's midscale wake-up takes wake_ns."""
    if not tau > 0 or not lsb_v > 0 or wake_ns < 0:
        raise ValueError("dead_ns: needs a positive tau and LSB and a wake time")
    distance = abs(mid_v - release_v) / (band_lsb * lsb_v)
    if distance <= 1:
        return wake_ns
    return max(0.0, wake_ns - tau * math.log(distance))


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
