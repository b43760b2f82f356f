import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from zarso import calibration, existence, measure, runner, tank, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DIE = trim.Die("tt", "typ", "typ", 1.0, 1.0)
NOMINAL = trim.NOMINAL_POINT
OTHER = (85.0, 3.0)
INDUCTANCE = 27e-9

# Bank steps of the model die, and the codes that land it on both tones
STEP1 = 0.006
STEP2 = 0.008
LANDING = (10, 12)


def passing(code=0):
    return trim.Prediction(code, (0.5e-3, 0.5e-3), (1.5, 1.5), (0.1e-6, 0.1e-6), (1.5e-3, 1.5e-3))


def tones_everywhere(first, second, **elsewhere):
    return {point: elsewhere.get("at", {}).get(point, (first, second)) for point in trim.POINTS}


# TONE BARS

@pytest.mark.parametrize("error, missed", [(0.0099, False), (0.0101, True), (-0.0099, False), (-0.0101, True)])
def test_tone_at_27_c_within_one_percent(error, missed):
    tones = tones_everywhere(540e6, 660e6, at={NOMINAL: (540e6 * (1 + error), 660e6)})
    found = trim.tone_misses(tones)
    assert bool(found) == missed
    if missed:
        assert (found[0].point, found[0].bar) == (NOMINAL, "tone1")


@pytest.mark.parametrize("error, missed", [(0.0149, False), (0.0151, True), (-0.0151, True)])
def test_tone_elsewhere_within_one_and_a_half_percent(error, missed):
    tones = tones_everywhere(540e6, 660e6, at={OTHER: (540e6, 660e6 * (1 + error))})
    found = trim.tone_misses(tones)
    assert bool(found) == missed
    if missed:
        assert (found[0].point, found[0].bar) == (OTHER, "tone2")
        assert "85 C and 3 V" in found[0].describe()


def test_offset_shifts_every_point():
    tones = tones_everywhere(540e6, 660e6)
    assert trim.tone_misses(tones, (0.0, 0.009)) == []
    found = trim.tone_misses(tones, (0.0, 0.011))
    assert [miss.point for miss in found] == [NOMINAL]


def test_state_without_a_tone_misses():
    tones = tones_everywhere(540e6, 660e6, at={OTHER: (540e6, None)})
    found = trim.tone_misses(tones)
    assert [(miss.bar, miss.shortfall) for miss in found] == [("tone2", math.inf)]


def test_tones_missing_a_point_fail():
    tones = tones_everywhere(540e6, 660e6)
    del tones[OTHER]
    with pytest.raises(trim.TrimError, match="85 C and 3 V"):
        trim.tone_misses(tones)


# CAP CODES

def sweep(bank1, bank2, centre):
    return {point: trim.ToneSweep(centre, bank1, bank2) for point in trim.POINTS}


@pytest.mark.parametrize("nearer, further", [(3, 4), (4, 3)])
def test_nearer_cap_code_is_taken_in_either_order(nearer, further):
    bank1 = {nearer: (540e6 * 1.002, 660e6), further: (540e6 * 0.996, 660e6)}
    bank2 = {5: (540e6 * 1.002, 660e6)}
    codes, missed = trim.pick_cap_codes(sweep(bank1, bank2, (nearer, 5)))
    assert codes == (nearer, 5)
    assert missed == []


def test_tone_offset_moves_a_cap_code():
    bank1 = {10: (540e6, 660e6)}
    bank2 = {code: (540e6, 660e6 * (1 - STEP2 * (code - 12))) for code in range(10, 15)}
    assert trim.pick_cap_codes(sweep(bank1, bank2, (10, 12)))[0] == (10, 12)
    assert trim.pick_cap_codes(sweep(bank1, bank2, (10, 12)), (0.0, STEP2))[0] == (10, 13)


def test_cap_codes_combine_both_banks_about_the_centre():
    bank1 = {code: (540e6 * (1 - STEP1 * (code - 10)), 660e6 * (1 + 0.001 * (code - 10))) for code in range(8, 13)}
    bank2 = {code: (540e6 * (1 + 0.002 * (code - 12)), 660e6 * (1 - STEP2 * (code - 12))) for code in range(10, 15)}
    found = trim.ToneSweep((10, 12), bank1, bank2).tones((11, 13))
    assert found[0] == pytest.approx(540e6 * (1 - STEP1 + 0.002))
    assert found[1] == pytest.approx(660e6 * (1 - STEP2 + 0.001))


def test_sweep_without_the_code_fails():
    with pytest.raises(trim.TrimError, match="bank code"):
        trim.ToneSweep((10, 12), {10: (540e6, 660e6)}, {12: (540e6, 660e6)}).tones((11, 12))


def test_sweeps_missing_a_point_fail():
    sweeps = sweep({10: (540e6, 660e6)}, {12: (540e6, 660e6)}, (10, 12))
    del sweeps[NOMINAL]
    with pytest.raises(trim.TrimError, match="27 C"):
        trim.pick_cap_codes(sweeps)


# TAIL CODE

def predictions(rule):
    return {point: {code: rule(point, code) for code in trim.CODES} for point in trim.POINTS}


def test_lowest_passing_tail_code_is_taken():
    found = predictions(lambda point, code: passing(code) if code >= 6 else
                        trim.Prediction(code, (0.1e-3, 0.5e-3), (1.5, 1.5), (0.1e-6, 0.1e-6), (1.5e-3, 1.5e-3)))
    assert trim.choose_tail(DIE, found) == (6, [])


@pytest.mark.parametrize("fewer", [3, 9])
def test_tail_code_with_fewest_misses_when_none_passes(fewer):
    def rule(point, code):
        margin = 0.15e-3 if code == fewer else 0.1e-3
        swing = 1.5 if code == fewer else 1.0
        return trim.Prediction(code, (margin, 0.5e-3), (swing, 1.5), (0.1e-6, 0.1e-6), (1.5e-3, 1.5e-3))

    code, missed = trim.choose_tail(DIE, predictions(rule))
    assert code == fewer
    assert {miss.bar for miss in missed} == {"margin1"}
    assert len(missed) == len(trim.POINTS)


@pytest.mark.parametrize("nearer", [4, 11])
def test_tail_code_with_the_smaller_miss_on_a_tie(nearer):
    def rule(point, code):
        margin = 0.19e-3 if code == nearer else 0.1e-3
        return trim.Prediction(code, (margin, 0.5e-3), (1.5, 1.5), (0.1e-6, 0.1e-6), (1.5e-3, 1.5e-3))

    assert trim.choose_tail(DIE, predictions(rule))[0] == nearer


def test_tail_predictions_missing_a_code_fail():
    found = predictions(lambda point, code: passing(code))
    del found[OTHER][7]
    with pytest.raises(trim.TrimError, match="do not cover"):
        trim.choose_tail(DIE, found)


# TRANSIENT CHECK

def figures(swing=1.5, startup=0.1, hold=2.2, tone=540.0):
    return {"swing_v": swing, "startup_us": startup, "hold_us": hold, "freq_mhz": tone, "supply_ma": 1.6}


@pytest.mark.parametrize("swing, raised", [(1.09, True), (1.11, False)])
def test_low_transient_swing_raises_the_tail(swing, raised):
    assert trim.needs_more_tail({1: figures(), 2: figures(swing=swing)}, 2.2) == raised
    assert trim.needs_more_tail({1: figures(swing=swing), 2: figures()}, 2.2) == raised


@pytest.mark.parametrize("startup, raised", [(0.79, False), (0.81, True)])
def test_slow_transient_start_up_raises_the_tail(startup, raised):
    assert trim.needs_more_tail({1: figures(startup=startup), 2: figures()}, 2.2) == raised


def test_block_that_never_started_raises_the_tail():
    assert trim.needs_more_tail({1: {"swing_v": 0.0, "hold_us": 0.0, "supply_ma": 0.1}, 2: figures()}, 2.2)


@pytest.mark.parametrize("hold, raised", [(2.19, True), (2.2, False)])
def test_lost_state_raises_the_tail(hold, raised):
    assert trim.needs_more_tail({1: figures(), 2: figures(hold=hold)}, 2.2) == raised


def test_offsets_from_the_held_tones():
    found = trim.transient_offsets({1: figures(tone=537.3), 2: figures(tone=663.3)}, (540e6, 660e6), 2.2)
    assert found == pytest.approx((-0.005, 0.005))


def test_lost_state_keeps_the_earlier_offset():
    found = trim.transient_offsets({1: figures(tone=537.3), 2: figures(hold=0.4, tone=540.0)}, (540e6, 660e6), 2.2,
                                   previous=(0.0, 0.002))
    assert found == pytest.approx((-0.005, 0.002))


def test_transient_misses_name_each_bar():
    found = trim.transient_misses({1: figures(swing=1.09), 2: figures(hold=1.0, startup=0.9)},
                                  {1: NOMINAL, 2: OTHER}, 2.2)
    assert [miss.bar for miss in found] == ["swing1 transient", "hold2 transient", "startup2 transient"]
    assert [miss.point for miss in found] == [NOMINAL, OTHER, OTHER]


# BEST SET

def trial(margin, checked={1: OTHER, 2: OTHER}):
    prediction = trim.Prediction(5, (margin, 0.5e-3), (1.5, 1.5), (0.1e-6, 0.1e-6), (1.5e-3, 1.5e-3))
    return trim.Trial((5, 10, 12), tones_everywhere(540e6, 660e6), (0.0, 0.0),
                      {point: prediction for point in trim.POINTS}, checked, {1: figures(), 2: figures(tone=660.0)})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_set_has_the_smaller_miss_in_either_order(order):
    trials = [trial(0.19e-3), trial(0.1e-3)]
    ordered = [trials[index] for index in order]
    assert trim.best_trial(ordered, 2.2) is trials[0]


def test_unchecked_set_counts_a_miss():
    assert [miss.bar for miss in trial(0.5e-3, checked=None).misses(2.2)] == ["transient check"]


def test_checked_set_is_written_before_an_unchecked_one():
    trials = [trial(0.19e-3), trial(0.5e-3, checked=None)]
    assert trim.best_trial(trials, 2.2) is trials[0]
    assert trim.best_trial(trials[::-1], 2.2) is trials[0]


def test_no_trial_fails():
    with pytest.raises(trim.TrimError):
        trim.best_trial([], 2.2)


# ONE DIE WITH MODEL RUNS

class ModelDie:
    """Runs of a die whose tones fall linearly with each bank's code and whose state benches read set figures."""

    def __init__(self, swing=lambda tail: 1.5, offsets=(0.0, 0.0), hold=lambda tail, state: 2.2):
        self.swing = swing
        self.offsets = offsets
        self.hold = hold
        self.checked = []

    def tones(self, codes):
        return (540e6 * (1 - STEP1 * (codes[0] - LANDING[0])), 660e6 * (1 - STEP2 * (codes[1] - LANDING[1])))

    def sweep_point(self, context, die, point, tail_code, centre, folder):
        firsts = calibration.window(centre[0], context.bits[0])
        seconds = calibration.window(centre[1], context.bits[1])
        return trim.ToneSweep(tuple(centre), {code: self.tones((code, centre[1])) for code in firsts},
                              {code: self.tones((centre[0], code)) for code in seconds})

    def pair_point(self, context, die, point, folder):
        return None

    def qualify_point(self, context, die, point, sweeps, cap_codes, tail_code, folder):
        return {code: passing(code) if code >= 4 else
                trim.Prediction(code, (0.1e-3, 0.5e-3), (1.5, 1.5), (0.1e-6, 0.1e-6), (1.5e-3, 1.5e-3))
                for code in trim.CODES}

    def state_point(self, context, die, points, codes, folder):
        self.checked.append(codes)
        tones = self.tones(codes[1:])
        return {state: figures(swing=self.swing(codes[0]), hold=self.hold(codes[0], state),
                               tone=tones[state - 1] * (1 + self.offsets[state - 1]) / 1e6) for state in (1, 2)}


def run_model(monkeypatch, tmp_path, model, start=(4, 9, 15)):
    for name in ("sweep_point", "pair_point", "qualify_point", "state_point"):
        monkeypatch.setattr(calibration, name, getattr(model, name))
    with ThreadPoolExecutor(max_workers=2) as pool:
        context = calibration.Context(tmp_path, tmp_path, None, pool, (5, 5))
        return calibration.trim_die(context, 0, DIE, start, log=lambda text: None)


def test_model_die_lands_on_both_tones(monkeypatch, tmp_path):
    result = run_model(monkeypatch, tmp_path, ModelDie())
    assert result.written.codes == (4, *LANDING)
    assert result.closed
    assert calibration.pending_rows([result]) == []


@pytest.mark.parametrize("swing, tail", [(1.09, 5), (1.11, 4)])
def test_model_die_raises_the_tail_under_the_swing_bar(monkeypatch, tmp_path, swing, tail):
    model = ModelDie(swing=lambda code: swing if code == 4 else 1.5)
    result = run_model(monkeypatch, tmp_path, model)
    assert result.written.codes[0] == tail
    assert result.closed


def test_model_die_follows_the_tone_offset(monkeypatch, tmp_path):
    model = ModelDie(offsets=(0.0, STEP2 * 1.2))
    result = run_model(monkeypatch, tmp_path, model)
    assert result.written.codes == (4, LANDING[0], LANDING[1] + 1)
    assert model.checked == [(4, *LANDING), (4, LANDING[0], LANDING[1] + 1)]
    assert result.closed


def test_model_die_that_loses_state_2_once_names_a_predictor_miss(monkeypatch, tmp_path):
    model = ModelDie(hold=lambda tail, state: 0.07 if (tail, state) == (4, 2) else 2.2)
    result = run_model(monkeypatch, tmp_path, model)
    assert result.written.codes == (5, *LANDING)
    assert result.closed
    assert [(miss.check, miss.state, miss.codes) for miss in result.predictor_misses()] == [(1, 2, (4, *LANDING))]
    rows = calibration.pending_rows([result])
    assert [key for key, _ in rows] == ["zarso:trim:tt_typ_typ_1_1:predictor2"]
    assert "state 2 lost at 0.070 us" in rows[0][1]


def test_model_die_at_the_check_limit_writes_its_best_set(monkeypatch, tmp_path):
    model = ModelDie(swing=lambda code: 1.0 + 0.01 * code)
    result = run_model(monkeypatch, tmp_path, model)
    assert len(model.checked) == trim.CHECKS
    assert not result.closed
    assert result.written.codes == (6, *LANDING)
    assert [miss.bar for miss in result.misses()] == ["swing1 transient", "swing2 transient"]
    rows = calibration.pending_rows([result])
    assert rows[0][0] == "zarso:trim:tt_typ_typ_1_1"
    assert "swing1 transient at -40 C and 3 V, 1.060 V" in rows[0][1]


# HELD TONES FROM THE AC RECORD

def write_record(path, series):
    frequency = np.linspace(calibration.SWEEP_START, calibration.SWEEP_STOP, calibration.SWEEP_POINTS)
    impedance = series(frequency)
    columns = [frequency]
    for node in tank.NODES:
        value = impedance if node == "v(ta)" else np.ones_like(impedance)
        columns += [value.real, value.imag]
    header = "frequency " + " ".join(f"{node} {node}" for node in tank.NODES)
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return path


def parallel_tank(frequency, resistance, tone):
    capacitance = 1 / ((2 * math.pi * tone) ** 2 * INDUCTANCE)
    omega = 2 * math.pi * frequency
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * INDUCTANCE))


@pytest.mark.parametrize("conductance", [0.0, -2e-3])
def test_held_tone_of_one_tank_is_its_lc_resonance_by_hand(tmp_path, conductance):
    # A parallel RLC's reactance falls through zero at 1 / (2 pi sqrt(LC)), with the pair's conductance or without.
    capacitance = 3.2e-12
    hand = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance))

    def series(frequency):
        omega = 2 * math.pi * frequency
        return 1 / (1 / 1000.0 + conductance + 1j * omega * capacitance + 1 / (1j * omega * INDUCTANCE))

    tones = calibration.held_tones(write_record(tmp_path / "tones.txt", series))
    assert tones[0] == pytest.approx(hand, rel=2e-4)
    assert tones[1] is None


def test_held_tones_of_two_tanks_in_series(tmp_path):
    tones = calibration.held_tones(write_record(
        tmp_path / "tones.txt", lambda frequency: parallel_tank(frequency, 1000.0, 545e6)
        + parallel_tank(frequency, 1500.0, 665e6)))
    assert 540e6 < tones[0] < 560e6
    assert 650e6 < tones[1] < 680e6


def test_missing_ac_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no AC record"):
        calibration.held_tones(tmp_path / "tones.txt")


def test_garbled_ac_record_fails():
    with pytest.raises(measure.MeasureError):
        calibration.held_tones(CASES / "network_garbled.txt")


def test_skipped_alter_fails(tmp_path):
    deck = "alter of a source that is not there\nV1 a 0 1\nR1 a 0 1k\n.control\nalter vcap9_0 dc=1\nop\n.endc\n.end\n"
    with pytest.raises(runner.SimulationError, match="no such device"):
        runner.simulate(deck, tmp_path, "alter")


def test_tone_deck_alters_every_bank_bit():
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "dual_osc.spice"}
    deck = calibration.tone_deck(environment, NOMINAL, 5, [(3, 4), (5, 6)])
    bits = runner.bank_bits()
    lines = deck.splitlines()
    assert sum(line.startswith("alter vcap") for line in lines) == 2 * sum(bits)
    assert "alter vcap1_0 dc=3.3" in lines and "alter vcap2_1 dc=3.3" in lines
    assert ".param" in deck and "enable=1" in deck and "tail0=1" in deck and "tail2=1" in deck


# DIES AND OUTPUT FILES

def test_limits_without_a_die_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('name = "dual_osc"\n')
    with pytest.raises(trim.TrimError, match="no corner"):
        trim.read_dies([limits])


def test_garbled_limits_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]\nname = \n")
    with pytest.raises(trim.TrimError):
        trim.read_dies([limits])


def test_missing_limits_fail(tmp_path):
    with pytest.raises(trim.TrimError, match="no configuration file"):
        trim.read_dies([tmp_path / "limits.toml"])


def test_pending_rows_replace_the_earlier_ones():
    text = "# ONE\nzarso:other  stays\nzarso:trim:table  goes\n\n" + calibration.PENDING_SECTION + "\nzarso:trim:x  goes\n"
    assert calibration.pending_text(text, []) == "# ONE\nzarso:other  stays\n"
    written = calibration.pending_text(text, [("zarso:trim:tt", "reason")])
    assert written == f"# ONE\nzarso:other  stays\n\n{calibration.PENDING_SECTION}\nzarso:trim:tt  reason\n"


def test_table_and_report_of_a_model_die(monkeypatch, tmp_path):
    result = run_model(monkeypatch, tmp_path, ModelDie(swing=lambda code: 1.0 + 0.01 * code))
    result.second = {1: {"predicted": 540e6, "transient": 541.0, "difference": 541e6 / 540e6 - 1},
                     2: {"predicted": 660e6, "transient": None, "difference": None}}
    table = calibration.table_text([result]).splitlines()
    assert table[0] == f"# Generated by {calibration.GENERATOR}. Do not edit: rerun the command."
    assert table[1:] == ["process,res,cap,inductor_scale,reference_scale,tail,cap1,cap2", "tt,typ,typ,1.0,1.0,6,10,12"]
    cost = {"ngspice": 1, "state": 2, "wall": 60.0, "core": 120.0, "jobs": 2}
    report = calibration.report_text([result], "make trim", "commit 0000000", cost)
    assert "swing1 transient at -40 C and 3 V, 1.060 V" in report
    assert "| 1 | 540.00 | 541.00 | +0.185% |" in report
    assert "| 2 | 660.00 | not held | none |" in report
    assert [row[0] for row in calibration.pending_rows([result])] == ["zarso:trim:tt_typ_typ_1_1",
                                                                       "zarso:trim:second_simulation2"]


# EXISTENCE BAR AND CHECKED POINTS

def with_existence(first, second, margins=(0.5e-3, 0.5e-3)):
    return trim.Prediction(5, margins, (1.5, 1.5), (0.1e-6, 0.1e-6), (1.5e-3, 1.5e-3),
                           existences=(existence.Existence(1, first, "window", 540e6),
                                       existence.Existence(2, second, "window", 650e6)))


@pytest.mark.parametrize("factor, missed", [(1.26, False), (1.24, True)])
def test_existence_under_the_bar_misses(factor, missed):
    for state, prediction in ((1, with_existence(factor, 2.0)), (2, with_existence(2.0, factor))):
        found = prediction.misses(OTHER)
        assert [miss.bar for miss in found] == ([f"existence{state}"] if missed else [])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_state_is_checked_where_its_existence_is_least(order):
    weaker, stronger = with_existence(2.0, 1.3), with_existence(1.4, 1.9)
    points = [OTHER, (-40.0, 3.0)]
    predictions = {point: passing() for point in trim.POINTS}
    for point, prediction in zip((points[order[0]], points[order[1]]), (weaker, stronger)):
        predictions[point] = prediction
    passing_existence = with_existence(3.0, 3.0)
    for point in trim.POINTS:
        if point not in points:
            predictions[point] = passing_existence
    chosen = trim.state_points(predictions)
    assert chosen == {1: points[order[1]], 2: points[order[0]]}


def test_lost_prediction_is_checked_first():
    predictions = {point: with_existence(2.0, 2.0) for point in trim.POINTS}
    predictions[NOMINAL] = trim.Prediction(5, (0.5e-3, None), (1.5, 0.0), (0.1e-6, math.inf), (1.5e-3, 1.5e-3),
                                           verdicts=("held", "cannot exist"))
    assert trim.state_points(predictions)[2] == NOMINAL


def test_trim_qualifies_the_process_corners_with_typical_passives():
    dies = trim.trim_dies()
    assert dies[:len(trim.read_dies())] == trim.read_dies()
    assert dies[-2:] == list(trim.EXTRA_DIES)
    assert len(dies) == len(set(dies)) == 7


@pytest.mark.parametrize("factor, miss", [(1.01, True), (0.99, False)])
def test_lost_state_is_a_predictor_miss_only_where_it_exists(factor, miss):
    prediction = with_existence(2.0, factor)
    lost = trim.Trial((5, 10, 12), tones_everywhere(540e6, 660e6), (0.0, 0.0),
                      {point: prediction for point in trim.POINTS}, {1: OTHER, 2: OTHER},
                      {1: figures(), 2: figures(hold=0.07)})
    assert [each.state for each in lost.predictor_misses(1, 2.2)] == ([2] if miss else [])
