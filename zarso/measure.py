import functools
import math
from pathlib import Path

import numpy as np

# Tone bands reach 8% either side of each nominal tone, which keeps them apart for 540 and 660 MHz.
BAND = 0.08
BAND_POINTS = 65
GRID_STEP = 10e-12


class MeasureError(Exception):
    pass


# RECORD

def read_record(path, names, scale="time"):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform record")
    with path.open() as handle:
        header = [word.lower() for word in handle.readline().split()]
    if not header:
        raise MeasureError(f"{path}: empty waveform record")
    wanted = [scale] + [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in the header")
    table = load_table(path, header, scale_column=header.index(scale))
    return {name: table[:, header.index(name.lower())] for name in [scale] + list(names)}


def load_table(path, header, scale_column=0, minimum_rows=2):
    """The numbers under a wrdata header, with the scale column rising at every row."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from None
    if table.shape[1] != len(header):
        raise MeasureError(f"{path}: {table.shape[1]} columns where the header has {len(header)}")
    if table.shape[0] < minimum_rows:
        raise MeasureError(f"{path}: fewer than {minimum_rows} samples")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a sample is not a finite number")
    if np.any(np.diff(table[:, scale_column]) <= 0):
        raise MeasureError(f"{path}: {header[scale_column]} does not rise at every sample")
    return table


def span(time, start, stop):
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"span {start:g} to {stop:g} s is not inside the record, {time[0]:g} to {time[-1]:g} s")
    return (time >= start) & (time <= stop)


# WAVEFORM FIGURES

def average(time, values, start, stop):
    inside = span(time, start, stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def peak(time, values, start, stop):
    inside = span(time, start, stop)
    return float(np.max(np.abs(values[inside])))


def frequency(time, values, start, stop):
    inside = span(time, start, stop)
    offset = values[inside] - average(time, values, start, stop)
    times = time[inside]
    rising = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    if len(rising) < 3:
        raise MeasureError(f"fewer than three rising crossings between {start:g} and {stop:g} s")
    fraction = -offset[rising] / (offset[rising + 1] - offset[rising])
    crossings = times[rising] + fraction * (times[rising + 1] - times[rising])
    return float((len(crossings) - 1) / (crossings[-1] - crossings[0]))


def first_reach(time, values, level, start=0.0):
    magnitude = np.abs(values)
    reached = np.nonzero((magnitude >= level) & (time >= start))[0]
    if len(reached) == 0:
        raise MeasureError(f"the record never reaches {level:g}")
    index = reached[0]
    if index == 0 or time[index - 1] < start:
        return float(time[index])
    before, after = magnitude[index - 1], magnitude[index]
    fraction = (level - before) / (after - before)
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


# TONE COMPONENTS

def phasor_rows(frequencies, offsets):
    """Cosine rows over sine rows, since numpy's complex products are far slower than real ones here."""
    phase = 2 * math.pi * np.outer(frequencies, offsets)
    return np.vstack([np.cos(phase), np.sin(phase)])


@functools.lru_cache(maxsize=8)
def band_phasors(length, tones):
    offsets = GRID_STEP * np.arange(int(round(length / GRID_STEP)))
    bands = [tone * np.linspace(1 - BAND, 1 + BAND, BAND_POINTS) for tone in tones]
    return bands, [phasor_rows(band, offsets) for band in bands]


def band_peak(phasors, frequencies, samples, weights):
    products = phasors @ (weights * samples)
    half = len(frequencies)
    amplitudes = 2 * np.hypot(products[:half], products[half:]) / weights.sum()
    best = int(np.argmax(amplitudes))
    return float(amplitudes[best]), float(frequencies[best])


def tone_components(time, values, start, length, tones):
    bands, phasors = band_phasors(length, tuple(tones))
    count = phasors[0].shape[1]
    offsets = GRID_STEP * np.arange(count)
    span(time, start, start + offsets[-1])
    samples = np.interp(start + offsets, time, values)
    samples = samples - samples.mean()
    weights = np.hanning(count)
    peaks = [band_peak(phasors[index], bands[index], samples, weights) for index in range(len(tones))]
    stronger = int(np.argmax([amplitude for amplitude, _ in peaks]))

    # A Hann window of 20 periods leaks about -32 dB of the stronger tone into the other band,
    # so the weaker tone is read after the stronger one is fitted and removed.
    step = bands[stronger][1] - bands[stronger][0]
    near = peaks[stronger][1] + np.linspace(-step, step, 41)
    _, tone = band_peak(phasor_rows(near, offsets), near, samples, weights)
    phase = 2 * math.pi * tone * offsets
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(count)])
    fitted, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ fitted

    weaker = 1 - stronger
    found = [0.0, 0.0]
    found[stronger] = peaks[stronger][0]
    found[weaker] = band_peak(phasors[weaker], bands[weaker], residual, weights)[0]
    return found


def window_starts(release, window, length):
    count = max(1, math.ceil(window / length - 1e-9))
    if count == 1:
        return np.array([release])
    return release + np.linspace(0, window - length, count)


def hold(time, values, release, window, tones, state, periods=20):
    """Time on tones[state] after release, capped at window, and the last window's components."""
    length = periods / tones[state]
    starts = window_starts(release, window, length)
    components = np.array([tone_components(time, values, start, length, tones) for start in starts])
    starting = int(np.argmax(components[0]))
    if starting != state:
        return 0.0, components[-1]
    other = 1 - state
    lost = np.nonzero(components[:, other] > components[:, state])[0]
    if len(lost) == 0:
        return window, components[-1]

    # The loss time is interpolated in the log of the tone ratio between window centres,
    # since a victim grows exponentially and the windows are 20 periods apart.
    first = lost[0]
    ratios = np.log(components[first - 1:first + 1, other] / components[first - 1:first + 1, state])
    centres = starts[first - 1:first + 1] + length / 2
    crossing = centres[0] + (centres[1] - centres[0]) * -ratios[0] / (ratios[1] - ratios[0])
    return float(min(crossing - release, window)), components[-1]
