import math
from pathlib import Path

import numpy as np
import pytest

from zarso import envelope, runner, sizing, tank, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SWEEP = np.arange(-500, 501) * 0.01
FREQUENCY = np.linspace(400e6, 850e6, 901)
INDUCTANCE = 27e-9
SHARPNESS = 0.02
DIE = trim.Die("tt", "typ", "typ", 1.0, 1.0)


# ANALYTIC PAIR AND TANKS

def parallel_tank(resistance, resonance):
    omega = 2 * np.pi * FREQUENCY
    capacitance = 1 / ((2 * np.pi * resonance) ** 2 * INDUCTANCE)
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * INDUCTANCE))


def network(resistance):
    first, second = parallel_tank(resistance, 540e6), parallel_tank(resistance, 660e6)
    return tank.Network(FREQUENCY, first + second, first, second, first, second)


def analytic_predictions(sizes, resistance):
    """Every code at every point, for a pair I tanh(v / Vx) whose I is the DAC's tail current."""
    load = network(resistance)
    by_code = {}
    for code in trim.CODES:
        tail = sizes.tail_current(code)
        current = tail * np.tanh(SWEEP / SHARPNESS)
        supply = np.full_like(SWEEP, tail + sizes.ibias_nominal_ua * 1e-6)
        by_code[code] = sizing.predict_code(code, SWEEP, current, supply, load)
    return {DIE: {point: by_code for point in trim.POINTS}}


def candidate(lsb_ua):
    return sizing.Sizes(n_fingers=4, p_fingers=4, reference_fingers=1, lsb_fingers=1, ibias_nominal_ua=lsb_ua)


# CHOICE

def test_chosen_current_is_the_hand_value_within_one_step():
    sizes = candidate(50.0)
    outcome = sizing.judge(sizes, [DIE], analytic_predictions(sizes, 1000.0))
    assert not outcome.reason

    # A hard-limited pair drives 4 I / pi at the tone, so the 1.1 V bar needs pi 1.1 V G / 4 of tail current.
    conductance = network(1000.0).series_conductance(network(1000.0).zero_phase(1))
    hand = math.pi * trim.SWING_MIN * conductance / 4
    chosen = sizes.tail_current(outcome.codes[DIE])
    assert hand <= chosen <= hand + sizes.lsb
    assert outcome.supply == pytest.approx(chosen + 50e-6)


@pytest.mark.parametrize("order", [(50.0, 70.0), (70.0, 50.0)])
def test_lower_current_wins_in_both_orders(order):
    outcomes = [sizing.judge(candidate(lsb), [DIE], analytic_predictions(candidate(lsb), 1000.0)) for lsb in order]
    supplies = sorted(outcome.supply for outcome in outcomes)
    assert supplies[0] < supplies[1]
    assert sizing.choose(outcomes).sizes == candidate(50.0)


@pytest.mark.parametrize("order", [(50.0, 70.0, 60.0), (70.0, 60.0, 50.0)])
def test_ranked_from_the_lowest_current_in_any_order(order):
    outcomes = [sizing.judge(candidate(lsb), [DIE], analytic_predictions(candidate(lsb), 1000.0)) for lsb in order]
    supplies = [outcome.supply for outcome in sizing.ranked(outcomes)]
    assert supplies == sorted(supplies) and len(set(supplies)) == 3


def bank_attempts(monkeypatch, failing):
    """size_banks replaced by a stand-in that fails for the candidates named in failing."""
    tried = []

    def size_banks(base, sizes, banks, dies, folder, jobs, log=print):
        tried.append(sizes)
        if sizes in failing:
            raise sizing.bank_sizing.BankError(f"no bank spans the range of {sizes.name}")
        return banks, {}, {DIE: (3, 4)}

    monkeypatch.setattr(sizing, "size_banks", size_banks)
    return tried


def test_banks_that_cannot_be_sized_pass_to_the_next_candidate(monkeypatch, tmp_path):
    first, second, third = candidate(50.0), candidate(60.0), candidate(70.0)
    tried = bank_attempts(monkeypatch, {first})
    found = sizing.first_with_banks([first, second, third], "", (), [DIE], tmp_path, 1, log=lambda text: None)
    assert found[0] == second and found[3] == {DIE: (3, 4)}
    assert tried == [first, second]


def test_no_candidate_with_banks_fails_naming_each(monkeypatch, tmp_path):
    first, second = candidate(50.0), candidate(60.0)
    bank_attempts(monkeypatch, {first, second})
    with pytest.raises(sizing.SizingError, match="no qualifying candidate has banks") as failure:
        sizing.first_with_banks([first, second], "", (), [DIE], tmp_path, 1, log=lambda text: None)
    assert first.name in str(failure.value) and second.name in str(failure.value)


def test_nothing_qualifies_names_the_die_and_point():
    sizes = candidate(20.0)
    outcome = sizing.judge(sizes, [DIE], analytic_predictions(sizes, 1000.0))
    assert "no tail code qualifies at -40 C and 3 V" in outcome.reason
    assert DIE.describe() in outcome.reason
    assert "swing1" in outcome.reason
    with pytest.raises(sizing.SizingError, match="no candidate qualifies"):
        sizing.choose([outcome])


@pytest.mark.parametrize("lsb_ua, code", [(39.0, 15), (100.0, 1)])
def test_code_near_either_end_of_the_range_is_rejected(lsb_ua, code):
    sizes = candidate(lsb_ua)
    outcome = sizing.judge(sizes, [DIE], analytic_predictions(sizes, 1000.0))
    assert f"takes code {code}, fewer than 2 codes inside" in outcome.reason


# QUALIFIER

def prediction(code, margin=0.5e-3, swing=1.5, startup=0.1e-6, supply=2.0e-3):
    return trim.Prediction(code, (margin, margin), (swing, swing), (startup, startup), (supply, supply))


def table(rule):
    return {point: {code: rule(point, code) for code in trim.CODES} for point in trim.POINTS}


@pytest.mark.parametrize("lowest", [0, 15])
def test_lowest_code_at_either_end(lowest):
    predictions = table(lambda point, code: prediction(code, swing=1.5 if code >= lowest else 1.0))
    assert trim.lowest_code(DIE, predictions) == lowest


@pytest.mark.parametrize("name, value, passing", [
    ("margin", 0.2e-3 * 0.999, False), ("margin", 0.2e-3 * 1.001, True),
    ("swing", 1.1 * 0.999, False), ("swing", 1.1 * 1.001, True),
    ("startup", 0.8e-6 * 1.001, False), ("startup", 0.8e-6 * 0.999, True),
    ("supply", 2.7e-3 * 1.001, False), ("supply", 2.7e-3 * 0.999, True),
])
def test_each_bar_at_its_limit(name, value, passing):
    assert (not prediction(3, **{name: value}).shortfalls()) == passing


@pytest.mark.parametrize("worst", [trim.POINTS[0], trim.POINTS[3]])
def test_worst_point_sets_the_code(worst):
    predictions = table(lambda point, code: prediction(code, margin=0.3e-3 if code >= (9 if point == worst else 4)
                                                       else 0.1e-3))
    assert trim.lowest_code(DIE, predictions) == 9


def test_points_that_never_meet_are_named():
    def rule(point, code):
        if point == trim.POINTS[2]:
            return prediction(code, margin=0.3e-3 if code >= 10 else 0.1e-3)
        return prediction(code, supply=2.0e-3 if code <= 6 else 2.8e-3)
    with pytest.raises(trim.TrimError, match="both 85 C and 3 V .from code 10. and -40 C and 3 V .up to code 6."):
        trim.lowest_code(DIE, table(rule))


def test_state_that_cannot_exist_is_a_shortfall():
    held = prediction(5)
    lost = trim.Prediction(5, (None, 0.5e-3), (0.0, 1.5), (math.inf, 0.1e-6), (2.0e-3, 2.0e-3),
                           ("cannot exist", "held"), ("no zero-phase point", ""))
    assert not held.shortfalls()
    assert lost.shortfalls() == ["state 1 cannot exist (no zero-phase point)"]


def test_missing_point_or_code_fails():
    predictions = table(lambda point, code: prediction(code))
    del predictions[trim.POINTS[1]]
    with pytest.raises(trim.TrimError, match="no prediction at -40 C and 3.6 V"):
        trim.lowest_code(DIE, predictions)
    predictions = table(lambda point, code: prediction(code))
    del predictions[trim.POINTS[0]][7]
    with pytest.raises(trim.TrimError, match="do not cover codes"):
        trim.lowest_code(DIE, predictions)


# DIES

def test_dies_of_the_corners_and_crossings():
    dies = trim.read_dies()
    assert dies[:3] == [trim.Die("tt", "typ", "typ", 1.0, 1.0), trim.Die("ss", "high", "high", 1.02, 0.9),
                        trim.Die("ff", "low", "low", 0.98, 1.1)]
    assert trim.Die("ss", "low", "low", 0.98, 0.9) in dies
    assert trim.Die("ff", "high", "high", 1.02, 1.1) in dies
    assert len(dies) == len(set(dies)) == 5


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = \"x\"\nprocess = \"tt\"\n", "lacks or garbles 'inductor_scale'"),
    ("[[corner]\n", "Expected"),
    ("include = \"signoff/absent.toml\"\n", "no configuration file"),
    ("name = \"x\"\n", "no corner"),
])
def test_broken_limits_file(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(trim.TrimError, match=message):
        trim.read_dies([path])
    with pytest.raises(trim.TrimError, match="no configuration file"):
        trim.read_dies([tmp_path / "absent.toml"])


# NETLIST SIZES

# The netlist case has the earlier DAC of 10 um units and four dummies.
CASE_UNITS = {"unit_width": 10.0, "dummy_fingers": 4}


def test_sizes_applied_to_the_netlist_read_back():
    text = (CASES / "sized_netlist.spice").read_text()
    sizes = sizing.Sizes(n_fingers=6, p_fingers=8, reference_fingers=1, lsb_fingers=2, ibias_nominal_ua=50.0,
                         **CASE_UNITS)
    assert sizing.netlist_mismatches(text, sizes)
    applied = sizing.apply_sizes(text, sizes)
    assert sizing.netlist_mismatches(applied, sizes) == []
    assert "XMU3 SINK G3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10" in applied
    assert "mult=16 m=16" in applied


def test_one_size_off_is_named():
    text = (CASES / "sized_netlist.spice").read_text()
    sizes = sizing.Sizes(n_fingers=4, p_fingers=4, reference_fingers=2, lsb_fingers=2, ibias_nominal_ua=100.0,
                         **CASE_UNITS)
    assert sizing.netlist_mismatches(text, sizes) == []
    off = text.replace("XMU1 SINK G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1 mult=4 m=4",
                       "XMU1 SINK G1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1 mult=5 m=5")
    assert sizing.netlist_mismatches(off, sizes) == ["tail_dac XMU1 mult=5, where the sizes give 4",
                                                     "tail_dac XMU1 m=5, where the sizes give 4"]
    missing = text.replace("XMDUM", "XMSPARE")
    assert sizing.netlist_mismatches(missing, sizes) == ["tail_dac xmdum is not in the netlist"]


def test_sizes_file_round_trip(tmp_path):
    sizes = sizing.Sizes(n_fingers=6, p_fingers=8, reference_fingers=1, lsb_fingers=2, ibias_nominal_ua=60.0)
    outcome = sizing.Outcome(sizes, {DIE: 7}, 2.0e-3, "")
    path = tmp_path / "sizes.toml"
    banks = sizing.read_banks()
    path.write_text(sizing.sizes_text(outcome, [DIE], banks, {DIE: (12, 19)}))
    assert path.read_text().startswith("# Generated by zarso sizing")
    assert sizing.read_sizes(path) == sizes
    assert sizing.read_banks(path) == banks
    assert runner.read_sizes(path)["die"] == [{"process": "tt", "res": "typ", "cap": "typ", "inductor_scale": 1.0,
                                              "reference_scale": 1.0, "tail": 7, "cap1": 12, "cap2": 19}]
    assert sizing.previous_tail_code(DIE, path) == 7
    path.write_text("[pair]\nn_fingers = 4\n")
    with pytest.raises(sizing.SizingError, match="lack or garble"):
        sizing.read_sizes(path)


# ENVELOPE

def test_hard_limiter_describing_conductance():
    current = 1.5e-3 * np.sign(SWEEP)
    assert envelope.describing_conductance(SWEEP, current, 2.0) == pytest.approx(4 * 1.5e-3 / (math.pi * 2.0),
                                                                                 rel=2e-3)


def test_start_up_of_a_linear_pair_matches_the_exponential():
    # Below 1 V the pair is linear with 3 mS, so the envelope grows at (3 - 1) mS / 2C until it limits.
    current = np.clip(3e-3 * SWEEP, -3e-3, 3e-3)
    capacitance = 3e-12
    growth = (3e-3 - 1e-3) / (2 * capacitance)
    time = envelope.growth_time(SWEEP, current, 1e-3, capacitance, 50e-6, 0.5)
    assert time == pytest.approx(math.log(0.5 / 50e-6) / growth, rel=0.01)


def test_start_up_waits_for_release_when_the_shorted_tank_settles_low():
    current = 1.5e-3 * np.tanh(SWEEP / SHARPNESS)
    capacitance = 3.2e-12
    early = envelope.startup_time(SWEEP, current, (1e-3, capacitance), (1e-3, capacitance), 50e-6, 1e-6)
    late = envelope.startup_time(SWEEP, current, (1.2e-3, capacitance), (0.8e-3, capacitance), 50e-6, 1e-6)
    assert early < 0.1e-6
    assert 1e-6 < late < 1.1e-6


def test_load_of_a_parallel_tank_at_its_resonance():
    impedance = parallel_tank(1000.0, 540e6)
    conductance, capacitance = envelope.load_at(FREQUENCY, impedance, 540e6)
    assert conductance == pytest.approx(1e-3, rel=1e-3)
    assert capacitance == pytest.approx(1 / ((2 * np.pi * 540e6) ** 2 * INDUCTANCE), rel=0.01)


def test_pair_that_cannot_start_has_no_swing():
    current = 0.5e-3 * SWEEP
    assert envelope.settled_amplitude(SWEEP, current, 1e-3) is None
    with pytest.raises(envelope.EnvelopeError, match="outside the sweep"):
        envelope.describing_conductance(SWEEP, current, 6.0)


@pytest.mark.parametrize("worst", [trim.POINTS[1], trim.POINTS[2]])
def test_binding_point_in_both_orders(worst):
    predictions = table(lambda point, code: prediction(code, margin=0.3e-3 if code >= (9 if point == worst else 4)
                                                       else 0.1e-3))
    assert trim.binding_point(predictions) == worst


def test_command_without_a_netlist_fails(tmp_path, capsys):
    assert sizing.main(["--netlist", str(tmp_path / "absent.spice"), "--folder", str(tmp_path),
                        "--output", str(tmp_path / "sizes.toml")]) == 1
    assert "no schematic netlist" in capsys.readouterr().err
    assert not (tmp_path / "sizes.toml").exists()


def test_extracted_run_without_its_netlist_fails(tmp_path, capsys):
    netlist = tmp_path / "dual_osc.spice"
    netlist.write_text("* dual_osc\n")
    assert sizing.main(["--netlist", str(netlist), "--folder", str(tmp_path), "--keep-tail",
                        "--extracted", str(tmp_path / "absent.spice"), "--output", str(tmp_path / "sizes.toml")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "sizes.toml").exists()


def test_extracted_run_reads_offsets_at_the_sizes_codes_before_sizing_banks(monkeypatch, tmp_path):
    netlist, extracted = tmp_path / "dual_osc.spice", tmp_path / "extracted.spice"
    netlist.write_text("* dual_osc\n")
    extracted.write_text("* dual_osc, extracted\n")
    calls = []

    def size_banks(*arguments, **keywords):
        calls.append("size_banks")
        raise sizing.SizingError("stop")

    def held_offsets(netlist, sizes, die, tail_code, cap_codes, tones, folder):
        calls.append(("held_offsets", die, tail_code, cap_codes, netlist))
        raise sizing.SizingError("stop")

    monkeypatch.setattr(sizing, "size_banks", size_banks)
    monkeypatch.setattr(sizing, "held_offsets", held_offsets)
    monkeypatch.setattr(sizing, "reading_netlists", lambda *arguments: {"drawn": netlist, "edge": netlist})
    monkeypatch.setattr(sizing.bank_sizing, "run_tones", lambda environment, folder, pairs, offsets=(0.0, 0.0):
                        {pair: runner.TONES for pair in pairs})
    assert sizing.main(["--netlist", str(netlist), "--folder", str(tmp_path), "--keep-tail",
                        "--extracted", str(extracted), "--output", str(tmp_path / "sizes.toml")]) == 1
    nominal = trim.read_dies()[0]
    assert calls == [("held_offsets", nominal, sizing.previous_tail_code(nominal), sizing.sized_bank_codes(nominal),
                      extracted.resolve())]


def test_grid_is_bounded(monkeypatch):
    assert len(sizing.grid()) <= sizing.MAX_CANDIDATES
    monkeypatch.setattr(sizing, "MAX_CANDIDATES", len(sizing.grid()) - 1)
    with pytest.raises(sizing.SizingError, match="over the bound"):
        sizing.grid()


@pytest.mark.parametrize("name, value, message", [
    ("n_fingers", 0, "not a positive count"),
    ("n_fingers", 4.0, "not a positive count"),
    ("unit_width", -10.0, "not a positive number"),
    ("ibias_nominal_ua", True, "not a positive number"),
])
def test_sizes_that_are_not_positive_fail(tmp_path, name, value, message):
    sizes = sizing.Sizes(n_fingers=4, p_fingers=4, reference_fingers=2, lsb_fingers=2, ibias_nominal_ua=50.0)
    tables = sizes.tables()
    table = "pair" if name in tables["pair"] else "tail_dac"
    tables[table][name] = value
    with pytest.raises(sizing.SizingError, match=message):
        sizing.Sizes.from_tables(tables)


def test_load_outside_the_sweep_or_off_resonance_fails():
    impedance = parallel_tank(1000.0, 540e6)
    with pytest.raises(envelope.EnvelopeError, match="outside the network's sweep"):
        envelope.load_at(FREQUENCY, impedance, 900e6)
    with pytest.raises(envelope.EnvelopeError, match="no resonance lies there"):
        envelope.load_at(FREQUENCY, 1 / (1 / impedance - 2j * np.pi * FREQUENCY * 10e-12), 540e6)


def test_network_without_the_loads_before_release_fails():
    first, second = parallel_tank(1000.0, 540e6), parallel_tank(1000.0, 660e6)
    bare = tank.Network(FREQUENCY, first + second, first, second)
    with pytest.raises(tank.measure.MeasureError, match="before release"):
        sizing.predict_code(3, SWEEP, 1.5e-3 * np.tanh(SWEEP / SHARPNESS), np.full_like(SWEEP, 1.5e-3), bare)


# HELD-TONE OFFSETS

@pytest.mark.parametrize("held_us, held", [(2.2, True), (2.19, False), (0.017, False)])
def test_held_offsets_need_the_whole_window(monkeypatch, tmp_path, held_us, held):
    monkeypatch.setattr(sizing.runner, "simulate", lambda deck, folder, name, outputs: folder / "record.txt")
    monkeypatch.setattr(sizing.bench, "state_figures", lambda record, state: {
        "hold_us": held_us, "freq_mhz": (530.0, 650.0)[state - 1], "swing_v": 1.5})
    arguments = (tmp_path / "dual_osc.spice", sizing.read_sizes(), DIE, 4, (11, 10), (540e6, 660e6), tmp_path)
    if held:
        offsets = sizing.held_offsets(*arguments)
        assert offsets == pytest.approx((1 - 530 / 540, 1 - 650 / 660))
    else:
        with pytest.raises(sizing.SizingError, match="so no held tone was read"):
            sizing.held_offsets(*arguments)


def test_held_offsets_without_a_tone_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing.runner, "simulate", lambda deck, folder, name, outputs: folder / "record.txt")
    monkeypatch.setattr(sizing.bench, "state_figures", lambda record, state: {"swing_v": 0.0, "hold_us": 0.0})
    with pytest.raises(sizing.SizingError, match="no held tone"):
        sizing.held_offsets(tmp_path / "dual_osc.spice", sizing.read_sizes(), DIE, 4, (11, 10), (540e6, 660e6),
                            tmp_path)
