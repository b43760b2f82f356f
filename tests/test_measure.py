import math

import numpy as np
import pytest

from zarso import bench, measure, runner

TONES = runner.TONES
RELEASE = bench.RELEASE
WINDOW = bench.WINDOW
STEP = 20e-12


def timeline(stop=RELEASE + WINDOW, step=STEP):
    return np.arange(0, stop + step / 2, step)


def tone(time, frequency, amplitude, phase=0.0):
    return amplitude * np.sin(2 * math.pi * frequency * time + phase)


def losing_victim(time, crossing, aggressor=2.0, start=1e-3):
    """Victim amplitude that grows from start at release and equals the aggressor at release + crossing."""
    rate = math.log(aggressor / start) / crossing
    envelope = start * np.exp(rate * np.clip(time - RELEASE, 0, None))
    return tone(time, TONES[1], envelope)


def write_record(path, time, differential, current=None):
    current = np.full_like(time, -1.5e-3) if current is None else current
    rows = np.column_stack([time, differential / 2 + 1.65, -differential / 2 + 1.65, current])
    with open(path, "w") as handle:
        handle.write("time v(ta) v(tb) i(vsupply)\n")
        np.savetxt(handle, rows, fmt="%.9e")
    return path


# HOLD

def test_held_state_with_forced_victim_at_half_the_aggressor():
    time = timeline()
    aggressor = tone(time, TONES[0], 1.2)
    forced = tone(time, TONES[0], 0.6, phase=math.pi / 2)
    decaying = tone(time, TONES[1], 1e-3 * np.exp(-np.clip(time - RELEASE, 0, None) / 50e-9))
    held, components = measure.hold(time, aggressor + forced + decaying, RELEASE, WINDOW, TONES, 0)
    assert held == WINDOW
    assert components[0] == pytest.approx(math.hypot(1.2, 0.6), rel=0.02)
    assert components[1] < 1e-4


@pytest.mark.parametrize("crossing", [1.95e-6, 2.05e-6, 2.15e-6])
def test_state_lost_inside_the_window(crossing):
    time = timeline()
    differential = tone(time, TONES[0], 2.0) + losing_victim(time, crossing)
    held, components = measure.hold(time, differential, RELEASE, WINDOW, TONES, 0)
    assert held == pytest.approx(crossing, abs=0.03e-6)
    assert held < WINDOW
    assert components[1] > components[0]


def test_loss_either_side_of_the_hold_row():
    time = timeline()
    early, _ = measure.hold(time, tone(time, TONES[0], 2.0) + losing_victim(time, 1.97e-6), RELEASE, WINDOW, TONES, 0)
    late, _ = measure.hold(time, tone(time, TONES[0], 2.0) + losing_victim(time, 2.03e-6), RELEASE, WINDOW, TONES, 0)
    assert early < 2.0e-6 <= late


def test_state_lost_just_past_the_window_reads_the_whole_window():
    time = timeline()
    differential = tone(time, TONES[0], 2.0) + losing_victim(time, 2.25e-6)
    held, _ = measure.hold(time, differential, RELEASE, WINDOW, TONES, 0)
    assert held == WINDOW


def test_upper_state_lost_to_the_lower_tone():
    time = timeline()
    rate = math.log(2.0 / 1e-3) / 1.2e-6
    growing = tone(time, TONES[0], 1e-3 * np.exp(rate * np.clip(time - RELEASE, 0, None)))
    held, _ = measure.hold(time, tone(time, TONES[1], 2.0) + growing, RELEASE, WINDOW, TONES, 1)
    assert held == pytest.approx(1.2e-6, abs=0.03e-6)


# TONE COMPONENTS

@pytest.mark.parametrize("amplitudes", [(1.0, 0.5), (0.5, 1.0)])
def test_unequal_tones_in_both_orders(amplitudes):
    time = timeline(stop=200e-9, step=10e-12)
    differential = tone(time, TONES[0], amplitudes[0]) + tone(time, TONES[1], amplitudes[1], phase=1.0)
    found = measure.tone_components(time, differential, 50e-9, 20 / TONES[0], TONES)
    assert found == pytest.approx(list(amplitudes), rel=0.02)


@pytest.mark.parametrize("state", [0, 1])
def test_starting_on_the_other_tone_holds_nothing(state):
    time = timeline()
    differential = tone(time, TONES[1 - state], 2.0) + tone(time, TONES[state], 0.2)
    held, _ = measure.hold(time, differential, RELEASE, WINDOW, TONES, state)
    assert held == 0.0


def test_detuned_tone_is_still_found():
    time = timeline(stop=200e-9, step=10e-12)
    differential = tone(time, TONES[0] * 1.04, 1.0) + tone(time, TONES[1] * 0.97, 0.01)
    found = measure.tone_components(time, differential, 50e-9, 20 / TONES[0], TONES)
    assert found[0] == pytest.approx(1.0, rel=0.02)
    assert found[1] == pytest.approx(0.01, rel=0.1)


# WAVEFORM FIGURES AGAINST HAND VALUES

def test_figures_of_a_synthetic_record(tmp_path):
    time = timeline(step=10e-12)
    frequency, amplitude, rise = 541.3e6, 1.7, 100e-9
    envelope = amplitude * (1 - np.exp(-time / rise))
    current = -(1.5e-3 + 0.2e-3 * np.sin(4 * math.pi * frequency * time))
    path = write_record(tmp_path / "record.txt", time, tone(time, frequency, envelope), current)
    figures = bench.state_figures(path, 1)

    # 90% of the settled swing is first reached at rise * ln 10, within half a period
    assert figures["startup_us"] * 1e-6 == pytest.approx(rise * math.log(10), abs=0.5 / frequency)
    assert figures["freq_mhz"] == pytest.approx(541.3, rel=1e-4)
    assert figures["swing_v"] == pytest.approx(amplitude, rel=1e-3)
    assert figures["supply_ma"] == pytest.approx(1.5, rel=1e-3)
    assert figures["hold_us"] == pytest.approx(2.2)


@pytest.mark.parametrize("amplitude", [1e-4, 0.95 * bench.STARTED_SWING])
def test_block_that_never_starts(tmp_path, amplitude):
    time = timeline()
    path = write_record(tmp_path / "record.txt", time, tone(time, TONES[0], amplitude))
    figures = bench.state_figures(path, 1)
    assert figures["swing_v"] == 0.0
    assert figures["hold_us"] == 0.0
    assert "freq_mhz" not in figures and "startup_us" not in figures


def test_weak_block_just_over_the_start_bar_is_measured(tmp_path):
    time = timeline()
    amplitude = 1.05 * bench.STARTED_SWING
    path = write_record(tmp_path / "record.txt", time, tone(time, TONES[0], amplitude))
    figures = bench.state_figures(path, 1)
    assert figures["swing_v"] == pytest.approx(amplitude, rel=1e-3)
    assert figures["hold_us"] == pytest.approx(2.2)


def test_peak_takes_the_larger_of_either_sign():
    time = np.linspace(0, 1, 5)
    assert measure.peak(time, np.array([0, 0.5, -0.9, 0.2, 0]), 0, 1) == 0.9
    assert measure.peak(time, np.array([0, -0.5, 0.9, -0.2, 0]), 0, 1) == 0.9


# BROKEN RECORDS

def test_missing_record(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform record"):
        measure.read_record(tmp_path / "record.txt", bench.RECORD_VECTORS)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(ta) i(vsupply)\n0 1 2\n1 1 2\n", "no column v\\(tb\\)"),
    ("time v(ta) v(tb) i(vsupply)\n0 1 2 3\n1e-9 1 two 3\n", "unparsed line"),
    ("time v(ta) v(tb) i(vsupply)\n0 1 2 3\n1e-9 1 2\n", "unparsed"),
    ("time v(ta) v(tb) i(vsupply)\n0 1 2\n1e-9 1 2\n", "columns where"),
    ("time v(ta) v(tb) i(vsupply)\n0 1 2 3\n0 1 2 3\n", "does not rise"),
    ("time v(ta) v(tb) i(vsupply)\n0 1 2 3\n1e-9 nan 2 3\n", "finite"),
    ("time v(ta) v(tb) i(vsupply)\n0 1 2 3\n", "fewer than 2"),
])
def test_garbled_record(tmp_path, text, message):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_record(path, bench.RECORD_VECTORS)


def test_record_that_stops_early(tmp_path):
    time = timeline(stop=2.0e-6)
    path = write_record(tmp_path / "record.txt", time, tone(time, TONES[0], 1.0))
    with pytest.raises(bench.BenchError, match="before"):
        bench.state_figures(path, 1)


def test_span_outside_the_record():
    with pytest.raises(measure.MeasureError, match="not inside"):
        measure.average(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 2.0)


def test_frequency_needs_crossings():
    time = np.linspace(0, 1e-9, 50)
    with pytest.raises(measure.MeasureError, match="crossings"):
        measure.frequency(time, np.sin(2 * math.pi * 1e9 * time), 0, 1e-9)
