import math

import numpy as np
import pytest

from zarso import envelope, measure, runner, swing_study, tank, trim

DIE = trim.Die("tt", "typ", "typ", 1.0, 1.0)
POINT = trim.NOMINAL_POINT
TRANSIENT = 1.6


def prediction(swing, startup=0.4e-6):
    return trim.Prediction(7, (0.5e-3, 0.5e-3), (swing, swing), (startup, startup), (2.0e-3, 2.0e-3))


def figures(swing=TRANSIENT, startup_us=0.45):
    found = {"supply_ma": 2.0, "swing_v": swing, "hold_us": 2.2}
    if startup_us is not None:
        found["startup_us"] = startup_us
    return found


# TOLERANCE

@pytest.mark.parametrize("offset, agrees", [
    (0.089, True), (0.091, False), (-0.089, True), (-0.091, False), (0.0, True),
])
def test_swing_just_inside_and_past_the_tolerance(offset, agrees):
    assert swing_study.swing_agrees(TRANSIENT * (1 + offset), TRANSIENT) == agrees


@pytest.mark.parametrize("offset, agrees", [(0.089, True), (0.091, False), (-0.089, True), (-0.091, False)])
def test_row_judged_in_both_directions(offset, agrees):
    row = swing_study.row_from_figures(DIE, POINT, 7, 1, prediction(TRANSIENT * (1 + offset)), figures())
    assert row.ratio == pytest.approx(1 + offset)
    assert row.agrees == agrees
    assert row.transient_startup == pytest.approx(0.45e-6)


# RUNS THAT FAIL

def test_run_that_never_started_fails():
    row = swing_study.row_from_figures(DIE, POINT, 7, 2, prediction(1.5), figures(swing=0.0, startup_us=None))
    assert not row.agrees
    assert math.isnan(row.ratio)
    assert "| none |" in swing_study.table_lines([row])[-1]


def test_prediction_of_no_swing_fails():
    assert not swing_study.swing_agrees(0.0, TRANSIENT)
    assert not swing_study.swing_agrees(0.0, 0.0)


def test_missing_swing_figure_fails():
    found = figures()
    del found["swing_v"]
    with pytest.raises(swing_study.StudyError, match="no swing_v"):
        swing_study.row_from_figures(DIE, POINT, 7, 1, prediction(1.5), found)


def test_swing_without_start_up_fails():
    with pytest.raises(swing_study.StudyError, match="no startup_us"):
        swing_study.row_from_figures(DIE, POINT, 7, 1, prediction(1.5), figures(startup_us=None))


@pytest.mark.parametrize("predicted, transient", [
    (None, TRANSIENT), (1.5, None), (math.nan, TRANSIENT), (1.5, math.inf), ("1.5", TRANSIENT),
])
def test_garbled_swing_fails(predicted, transient):
    with pytest.raises(swing_study.StudyError):
        swing_study.swing_agrees(predicted, transient)


# CHOICE OF CODE AND POINT

def test_die_without_a_qualifying_code_runs_the_top_code_at_its_binding_point():
    worst = trim.POINTS[2]
    predictions = {point: {code: prediction(1.0 if point == worst else 1.5) for code in trim.CODES}
                   for point in trim.POINTS}
    code, point, marker, note = swing_study.choice(DIE, predictions)
    assert (code, point, marker) == (trim.CODES[-1], worst, "top")
    assert "no code qualifies" in note and "85 C and 3 V" in note
    row = swing_study.row_from_figures(DIE, point, code, 1, predictions[point][code], figures(), marker, note)
    assert "15 (top)" in swing_study.table_lines([row])[-1]


def test_qualifying_die_runs_its_lowest_code_without_a_note():
    predictions = {point: {code: prediction(1.5 if code >= 6 else 1.0) for code in trim.CODES}
                   for point in trim.POINTS}
    assert swing_study.choice(DIE, predictions)[0::2] == (6, "")
    assert swing_study.choice(DIE, predictions, code=2)[0::2] == (2, "set")


# DRIVEN PAIR

def driven_record(path, conductance, susceptance, tone=660e6, amplitude=1.2, stop=swing_study.DRIVEN_STOP):
    time = np.arange(0, stop + 1e-15, swing_study.DRIVEN_STEP)
    phase = 2 * math.pi * tone * time
    current = amplitude * (conductance * np.sin(phase) + susceptance * np.cos(phase)) + 2e-5 * np.sin(3 * phase)
    np.savetxt(path, np.column_stack([time, current]), header="time i(vpair)", comments="")
    return path


@pytest.mark.parametrize("tone", [540e6, 660e6])
def test_in_phase_conductance_of_a_sine_drive(tmp_path, tone):
    record = driven_record(tmp_path / "record.txt", 0.9e-3, -4e-3, tone)
    assert swing_study.in_phase_conductance(record, tone, 1.2) == pytest.approx(0.9e-3, rel=1e-3)


def test_driven_record_too_short_fails(tmp_path):
    record = driven_record(tmp_path / "record.txt", 0.9e-3, -4e-3, stop=250e-9)
    with pytest.raises(measure.MeasureError, match="not inside the record"):
        swing_study.in_phase_conductance(record, 660e6, 1.2)


def test_missing_driven_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform record"):
        swing_study.in_phase_conductance(tmp_path / "record.txt", 660e6, 1.2)


# SWING AT THE RUNNING TONE

def series_network(frequency, resistance=1000.0, inductance=27e-9):
    omega = 2 * np.pi * frequency
    tanks = []
    for resonance in runner.TONES:
        capacitance = 1 / ((2 * np.pi * resonance) ** 2 * inductance)
        tanks.append(1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance)))
    return tank.Network(frequency, tanks[0] + tanks[1], *tanks, *tanks)


@pytest.mark.parametrize("state, sign", [(1, 1), (2, -1)])
def test_running_tone_below_the_zero_phase_point(state, sign):
    voltage = np.arange(-500, 501) * 0.01
    current = 1.2e-3 * np.tanh(voltage / 0.02)
    sweep = (voltage, current, np.full_like(voltage, 1.3e-3))
    network = series_network(np.linspace(400e6, 850e6, 901))
    zero_phase = network.zero_phase(state)
    predicted = envelope.settled_amplitude(voltage, current, network.series_conductance(zero_phase))
    row = swing_study.row_from_figures(DIE, POINT, 7, state, prediction(predicted), figures(swing=predicted))

    # At the zero-phase point the DC I-V gives the prediction back.
    same = swing_study.at_running_tone(row, sweep, network, {"freq_mhz": zero_phase / 1e6})
    assert same.shifted_swing == pytest.approx(predicted, rel=2e-3)
    assert same.static_conductance == pytest.approx(network.series_conductance(zero_phase), rel=2e-3)

    # Below it the series conductance falls for state 1 and rises for state 2.
    lower = swing_study.at_running_tone(row, sweep, network, {"freq_mhz": zero_phase * 0.99 / 1e6})
    assert sign * (lower.shifted_swing - predicted) > 0.01 * predicted
