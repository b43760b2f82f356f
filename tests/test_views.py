import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from zarso import margin, measure, runner, tank, views

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

INDUCTANCE = 27e-9
RESISTANCE = 1000.0
K1 = 2e-3
K3 = -2e-4


def rlc_tables(drop=None):
    """Tables for one RLC tank, with k1 and k3 at every tail code and a bank of 2.5 pF at every cap code."""
    bits = runner.bank_bits()
    bank1 = {code: (2.5e-12, 1e-3) for code in range(2 ** bits[0]) if (1, code) != drop}
    bank2 = {code: (2.5e-12, 1e-3) for code in range(2 ** bits[1])}
    tail = {code: (K1, K3, 1e-3) for code in range(2 ** runner.TAIL_BITS)}
    return views.Tables("one RLC tank", tail, bank1, bank2, 0.1e-12, (500.0, 500.0), 8e3)


def compiled(folder, tables_text, source=views.MODEL):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, folder / "dual_osc.va")
    (folder / "dual_osc_tables.va").write_text(tables_text)
    return views.compile_model(folder / "dual_osc.va", folder / "dual_osc.osdi")


def rlc_deck(osdi, cap1_code=0):
    bits = {f"CAP1[{bit}]": (cap1_code >> bit) & 1 for bit in range(5)}
    sources = [f"V{name.replace('[', '').replace(']', '')} {name} 0 {3.3 * value:g}" for name, value in bits.items()]
    return "\n".join([
        "model on one RLC tank",
        f".include {views.WRAPPER}",
        "X1 VDD 0 IBIAS TA TM TB VDD 0 0 0 0 0 0 CAP1[4] CAP1[3] CAP1[2] CAP1[1] CAP1[0] 0 0 0 0 0 dual_osc",
        "VDD VDD 0 3.3",
        "IREF VDD IBIAS 100u",
        "VMID TM TB 0",
        f"LTANK TA TB {INDUCTANCE:g}",
        f"RTANK TA TB {RESISTANCE:g}",
        *sources,
        ".ic v(TA)=1.66 v(TB)=1.64",
        ".control",
        f"pre_osdi {osdi}",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 20p 400n 0 20p uic",
        "wrdata record.txt v(ta) v(tb)",
        ".endc",
        ".end",
    ]) + "\n"


# MODEL ON ONE TANK

def test_model_settles_at_eq10_amplitude(tmp_path):
    osdi = compiled(tmp_path / "model", views.table_text(rlc_tables()))
    record = runner.simulate(rlc_deck(osdi), tmp_path, "rlc", outputs={"record.txt": ("v(ta)", "v(tb)")})
    waveform = measure.read_record(record, ("v(ta)", "v(tb)"))
    swing = measure.peak(waveform["time"], waveform["v(ta)"] - waveform["v(tb)"], 350e-9, 400e-9)
    expected = margin.limit_cycle_amplitude(K1, K3, RESISTANCE)
    assert swing == pytest.approx(expected, rel=0.02)


def test_code_missing_from_a_table_fails_the_run(tmp_path):
    osdi = compiled(tmp_path / "model", views.table_text(rlc_tables(drop=(1, 13))))
    with pytest.raises(runner.SimulationError):
        runner.simulate(rlc_deck(osdi, cap1_code=13), tmp_path, "rlc", outputs={"record.txt": ("v(ta)",)})
    assert "cap1 code 13 is not in the table" in (tmp_path / "rlc.log").read_text()


def test_code_in_the_table_runs_beside_a_missing_one(tmp_path):
    osdi = compiled(tmp_path / "model", views.table_text(rlc_tables(drop=(1, 13))))
    runner.simulate(rlc_deck(osdi, cap1_code=12), tmp_path, "rlc", outputs={"record.txt": ("v(ta)",)})


# COMPILE

def test_compile_error_fails_with_openvaf_message(tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text(views.MODEL.read_text().replace("threshold = V(vdd, vss) / 2;", "threshold = V(vdd, vss) / 2"))
    with pytest.raises(views.ViewsError, match=r"(?s)openvaf failed.*error"):
        compiled(tmp_path / "model", views.table_text(rlc_tables()), broken)
    assert not (tmp_path / "model" / "dual_osc.osdi").exists()


def test_garbled_table_fails_to_compile(tmp_path):
    text = views.table_text(rlc_tables()).replace("k1 = 2.000000e-03;", "k1 = 2.0e-03 mS;", 1)
    with pytest.raises(views.ViewsError, match="openvaf failed"):
        compiled(tmp_path / "model", text)


def test_missing_source_fails(tmp_path):
    with pytest.raises(views.ViewsError, match="no model source"):
        views.compile_model(tmp_path / "absent.va", tmp_path / "absent.osdi")


# TABLE FILE

def test_table_text_reads_back():
    tables = rlc_tables()
    read = views.read_table_text(views.table_text(tables))
    assert read.tail[3] == pytest.approx(tables.tail[3])
    assert read.bank2[31] == pytest.approx(tables.bank2[31])
    assert read.switch_resistances == pytest.approx((500.0, 500.0))


def test_committed_tables_are_complete():
    tables = views.read_tables()
    assert len(tables.tail) == 16 and len(tables.bank1) == 32 and len(tables.bank2) == 32


def test_table_with_a_code_missing_fails():
    with pytest.raises(views.ViewsError, match=r"bank1_row lacks codes \[13\]"):
        views.read_table_text(views.table_text(rlc_tables(drop=(1, 13))))


def test_table_with_a_repeated_code_fails():
    text = views.table_text(rlc_tables())
    row = next(line for line in text.splitlines() if line.strip().startswith("7: begin k1"))
    with pytest.raises(views.ViewsError, match="code 7 repeated"):
        views.read_table_text(text.replace(row, row + "\n" + row))


def test_garbled_table_row_fails():
    text = views.table_text(rlc_tables()).replace("k1 = 2.000000e-03;", "k1 = two;", 1)
    with pytest.raises(views.ViewsError, match="unparsed row"):
        views.read_table_text(text)


def test_table_with_a_stray_line_fails():
    text = views.table_text(rlc_tables()).replace("endfunction", "endfunction\nreal stray;", 1)
    with pytest.raises(views.ViewsError, match="unparsed line"):
        views.read_table_text(text)


def test_table_without_generator_fails():
    text = views.table_text(rlc_tables())
    with pytest.raises(views.ViewsError, match="no generator line"):
        views.read_table_text(text.split("\n", 1)[1])


def test_table_with_a_negative_loss_fails():
    tables = rlc_tables()
    tables.bank2[4] = (2.5e-12, -1.0)
    with pytest.raises(views.ViewsError, match="not a positive number"):
        views.read_table_text(views.table_text(tables))


def test_table_without_a_parameter_fails():
    text = views.table_text(rlc_tables())
    line = next(line for line in text.splitlines() if line.startswith("parameter real pair_capacitance"))
    with pytest.raises(views.ViewsError, match="no parameter pair_capacitance"):
        views.read_table_text(text.replace(line + "\n", ""))


# NETWORK SPLIT

def hand_parts(frequency, capacitances=(2.74e-12, 1.60e-12)):
    omega = 2 * np.pi * frequency
    pair = -2.9e-3 + 1j * omega * 137e-15
    bank1 = 1 / (1.9 + 1 / (1j * omega * capacitances[0]))
    bank2 = 1 / (4.8 + 1 / (1j * omega * capacitances[1]))
    inductor = 1 / (8.482 + 1j * omega * INDUCTANCE) + 1j * omega * 0.15e-12
    return pair, bank1, bank2, inductor


def hand_network(frequency, on_resistance=500.0, capacitances=(2.74e-12, 1.60e-12)):
    pair, bank1, bank2, inductor = hand_parts(frequency, capacitances)
    tank1, tank2 = bank1 + inductor, bank2 + inductor
    series = 1 / (pair + 1 / (1 / tank1 + 1 / tank2))
    started = [1 / (pair + 1 / (1 / tank + 1 / (other + 1 / on_resistance))) for tank, other in
               ((tank1, tank2), (tank2, tank1))]
    return tank.Network(frequency, series, 1 / (tank1 + pair), 1 / (tank2 + pair), *started)


def test_split_recovers_hand_parts():
    frequency = np.linspace(tank.SWEEP_START, tank.SWEEP_STOP, tank.SWEEP_POINTS)
    pair, bank1, bank2, inductor = hand_parts(frequency)
    parts = views.split(hand_network(frequency), frequency, inductor)
    assert np.allclose(parts.pair, pair, rtol=1e-9)
    assert np.allclose(parts.bank1, bank1, rtol=1e-9)
    assert np.allclose(parts.bank2, bank2, rtol=1e-9)
    assert views.series_rc(parts.at("bank1", 540e6), 540e6) == pytest.approx((2.74e-12, 1.9), rel=1e-4)
    assert views.series_rc(parts.at("bank2", 660e6), 660e6) == pytest.approx((1.60e-12, 4.8), rel=1e-4)



def test_split_takes_the_least_lossy_root_of_either_sign(monkeypatch):
    frequency = np.linspace(tank.SWEEP_START, tank.SWEEP_STOP, tank.SWEEP_POINTS)
    pair, bank1, bank2, inductor = hand_parts(frequency)
    network = hand_network(frequency)
    square_root = np.sqrt
    monkeypatch.setattr(np, "sqrt", lambda value: -square_root(value))
    parts = views.split(network, frequency, inductor)
    monkeypatch.undo()
    assert np.allclose(parts.pair, pair, rtol=1e-9)
    assert np.allclose(parts.bank1, bank1, rtol=1e-9)


def test_switch_resistance_recovers_hand_value():
    frequency = np.linspace(tank.SWEEP_START, tank.SWEEP_STOP, tank.SWEEP_POINTS)
    inductor = hand_parts(frequency)[3]
    network = hand_network(frequency, on_resistance=480.0)
    parts = views.split(network, frequency, inductor)
    assert views.switch_resistance(network, parts, inductor, 1) == pytest.approx(480.0, rel=1e-6)
    assert views.switch_resistance(network, parts, inductor, 2) == pytest.approx(480.0, rel=1e-6)



def test_state_loads_are_the_tanks_conductance_at_each_zero_phase_point():
    capacitances = (3.0e-12, 1.8e-12)
    frequency = np.linspace(tank.SWEEP_START, tank.SWEEP_STOP, tank.SWEEP_POINTS)
    network = hand_network(frequency, capacitances=capacitances)
    parts = views.split(network, frequency, hand_parts(frequency, capacitances)[3])

    def load(at):
        pair, bank1, bank2, inductor = hand_parts(np.array([at]), capacitances)
        return (1 / (1 / (bank1 + inductor) + 1 / (bank2 + inductor)) + 1j * pair.imag)[0]

    expected = []
    for tone in runner.TONES:
        zero = optimize.brentq(lambda at: (1 / load(at)).imag, 0.97 * tone, 1.03 * tone)
        expected.append(load(zero).real)
    assert views.state_loads(parts, network) == pytest.approx(expected, rel=1e-3)




def zeros_network(frequency, roots):
    """A series network whose reactance passes through zero at the roots, falling at the first and every other
    one after it, with a resistance of 1 kohm at 500 MHz rising by 100 ohm a MHz."""
    reactance = -1e3 * np.prod([(frequency - root) / 50e6 for root in roots], axis=0)
    series = 1e3 + (frequency - 500e6) * 1e-4 + 1j * reactance
    zero = np.zeros_like(frequency, dtype=complex)
    return tank.Network(frequency, series, series, series), views.Split(frequency, zero, zero, zero)


@pytest.mark.parametrize("roots, nearest", [
    ((530e6, 538e6, 546e6, 600e6, 660e6), 546e6),
    ((534e6, 542e6, 550e6, 600e6, 660e6), 534e6),
])
def test_state_loads_take_the_zero_phase_point_nearest_the_tone(roots, nearest):
    frequency = np.linspace(tank.SWEEP_START, tank.SWEEP_STOP, tank.SWEEP_POINTS)
    network, parts = zeros_network(frequency, roots)
    first, second = views.state_loads(parts, network)
    assert 1 / first == pytest.approx(1e3 + (nearest - 500e6) * 1e-4, rel=1e-3)
    assert 1 / second == pytest.approx(1e3 + 160e6 * 1e-4, rel=1e-3)

def test_state_without_a_zero_phase_point_in_its_band_fails():
    frequency = np.linspace(tank.SWEEP_START, tank.SWEEP_STOP, tank.SWEEP_POINTS)
    network = hand_network(frequency, capacitances=(2.9e-12, 1.0e-12))
    parts = views.split(network, frequency, hand_parts(frequency, (2.9e-12, 1.0e-12))[3])
    with pytest.raises(views.ViewsError, match="state 2 has no zero-phase point"):
        views.state_loads(parts, network)


def test_split_of_a_sweep_at_other_frequencies_fails():
    frequency = np.linspace(tank.SWEEP_START, tank.SWEEP_STOP, tank.SWEEP_POINTS)
    inductor = hand_parts(frequency)[3]
    with pytest.raises(views.ViewsError, match="different frequencies"):
        views.split(hand_network(frequency), frequency * 1.01, inductor)


def test_inductor_admittance_matches_hand_value(tmp_path):
    frequency, admittance = views.inductor_admittance(views.TT, tmp_path)
    index = int(np.searchsorted(frequency, 600e6))
    assert frequency[index] == pytest.approx(600e6)
    omega = 2 * np.pi * 600e6
    hand = 1 / (8.482 + 1j * omega * runner.model_inductance()) + 1j * omega * 0.15e-12
    assert admittance[index] == pytest.approx(hand, rel=1e-5)


# CONFIGURATIONS

def test_committed_configurations_read():
    product, loss = (views.read_configuration(path) for path in views.CONFIGURATIONS)
    assert product.condition == loss.condition == views.TT
    assert loss.losses[0] < 1 < loss.losses[1]


@pytest.mark.parametrize("change, message", [
    (("tail = 5", "tail = 5.0"), "not an integer"),
    (("loss2 = 1.0", "loss2 = 0.0"), "not a positive number"),
    (("cap1 = 13\n", ""), "missing key"),
    (("vdd = 3.3", "vdd = "), "garbled"),
])
def test_bad_configuration_fails(tmp_path, change, message):
    path = tmp_path / "configuration.toml"
    path.write_text(views.CONFIGURATIONS[0].read_text().replace(*change))
    with pytest.raises(views.ViewsError, match=message):
        views.read_configuration(path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(views.ViewsError, match="no configuration"):
        views.read_configuration(tmp_path / "absent.toml")


# COMPARISON

HELD = {"hold_us": 2.2, "freq_mhz": 660.0, "swing_v": 1.9, "core_s": 40.0}
LOST = {"hold_us": 0.4, "freq_mhz": 540.0, "swing_v": 2.3, "core_s": 40.0}
NOT_RUNNING = {"hold_us": 0.0, "freq_mhz": 540.0, "swing_v": 2.3, "core_s": 40.0}


def test_tone_just_inside_one_percent_passes():
    assert views.compare("product", 2, HELD, dict(HELD, freq_mhz=660.0 * 1.0099)) == []
    assert views.compare("product", 2, HELD, dict(HELD, freq_mhz=660.0 * 0.9901)) == []


@pytest.mark.parametrize("factor", [1.0101, 0.9899])
def test_tone_just_past_one_percent_misses(factor):
    misses = views.compare("product", 2, HELD, dict(HELD, freq_mhz=660.0 * factor))
    assert len(misses) == 1 and "tone" in misses[0]


def test_swing_just_inside_ten_percent_passes():
    assert views.compare("product", 2, HELD, dict(HELD, swing_v=1.9 * 1.099)) == []
    assert views.compare("product", 2, HELD, dict(HELD, swing_v=1.9 * 0.901)) == []


@pytest.mark.parametrize("factor", [1.101, 0.899])
def test_swing_just_past_ten_percent_misses(factor):
    misses = views.compare("product", 2, HELD, dict(HELD, swing_v=1.9 * factor))
    assert len(misses) == 1 and "swing" in misses[0]


@pytest.mark.parametrize("reference, model", [(HELD, LOST), (LOST, HELD), (LOST, NOT_RUNNING), (NOT_RUNNING, HELD)])
def test_hold_that_disagrees_misses(reference, model):
    misses = views.compare("loss", 2, reference, model)
    assert len(misses) == 1 and misses[0].startswith("loss state 2: transistors")


def test_lost_in_both_compares_no_figure():
    assert views.compare("loss", 2, LOST, dict(LOST, hold_us=1.1, freq_mhz=500.0, swing_v=9.0)) == []


def test_cost_ratio_takes_dearest_model_and_cheapest_transistor_run():
    first = {("a", 1): {"core_s": 40.0}, ("a", 2): {"core_s": 50.0}}
    second = {("a", 1): {"core_s": 1.0}, ("a", 2): {"core_s": 2.0}}
    assert views.cost_ratio(first, second) == pytest.approx(2.0 / 40.0)
    reversed_first = {("a", 1): {"core_s": 50.0}, ("a", 2): {"core_s": 40.0}}
    reversed_second = {("a", 1): {"core_s": 2.0}, ("a", 2): {"core_s": 1.0}}
    assert views.cost_ratio(reversed_first, reversed_second) == pytest.approx(2.0 / 40.0)



def test_timed_child_agrees_with_its_own_count():
    code = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.4: pass\n" \
           "print(time.process_time())"
    result, core_seconds = views.timed(subprocess.run, [sys.executable, "-c", code], capture_output=True, text=True)
    assert core_seconds == pytest.approx(float(result.stdout), abs=0.1)
    assert core_seconds >= 0.4


# REFERENCE FILE

def reference_rows():
    return {("product", 1, "transistors"): HELD, ("product", 1, "model"): dict(HELD, core_s=0.8),
            ("loss", 2, "transistors"): NOT_RUNNING}


def test_reference_reads_back(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text(views.reference_text(reference_rows()))
    rows = views.read_reference(path)
    assert rows[("product", 1, "model")]["core_s"] == pytest.approx(0.8)
    assert rows[("loss", 2, "transistors")]["hold_us"] == 0.0


@pytest.mark.parametrize("change, message", [
    (("product,1,transistors,yes,2.2", "product,1,transistors,no,2.2"), "held column"),
    (("product,1,transistors,yes,2.2,660", "product,1,transistors,yes,2.2,six"), "unparsed row"),
    (("configuration,state", "setting,state"), "columns"),
    (("# Generated by zarso views reference", "# Written by zarso views reference"), "no generator line"),
])
def test_garbled_reference_fails(tmp_path, change, message):
    path = tmp_path / "reference.csv"
    path.write_text(views.reference_text(reference_rows()).replace(*change))
    with pytest.raises(views.ViewsError, match=message):
        views.read_reference(path)


def test_repeated_reference_row_fails(tmp_path):
    text = views.reference_text(reference_rows())
    row = text.splitlines()[2]
    path = tmp_path / "reference.csv"
    path.write_text(text + row + "\n")
    with pytest.raises(views.ViewsError, match="repeated"):
        views.read_reference(path)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(views.ViewsError, match="no reference runs"):
        views.read_reference(tmp_path / "absent.csv")


def test_reference_without_a_configuration_state_fails():
    product = views.read_configuration(views.CONFIGURATIONS[0])
    with pytest.raises(views.ViewsError, match="lack product state 2"):
        views.transistor_figures({("product", 1, "transistors"): HELD}, [product])


def test_committed_reference_covers_both_configurations():
    configurations = [views.read_configuration(path) for path in views.CONFIGURATIONS]
    found = views.transistor_figures(views.read_reference(), configurations)
    assert len(found) == 4


# PENDING LIST

def test_unlisted_miss_fails_and_listed_one_passes():
    misses = ["loss state 1: swing 1.707 V against 2.600 V, -34.3% where 10% is allowed"]
    assert views.judge(misses, set()) == (misses, [])
    assert views.judge(misses, {"zarso:views:loss:state1:swing"}) == ([], [])


def test_listed_miss_that_was_met_fails():
    assert views.judge([], {"zarso:views:loss:state1:swing"}) == ([], ["zarso:views:loss:state1:swing"])


def test_miss_keys():
    assert views.miss_key("product state 2: transistors held, model lost at 0.100 us") == \
        "zarso:views:product:state2:hold"
    assert views.miss_key("product state 1: tone 556.00 MHz against 540.00 MHz") == "zarso:views:product:state1:tone"
    with pytest.raises(views.ViewsError):
        views.miss_key("something else")


def test_deck_without_a_single_control_section_fails():
    with pytest.raises(views.ViewsError, match="single .control"):
        views.with_osdi("title\n.end\n", "model.osdi")


# FAULT

def test_fault_patch_fails_the_check_with_its_message(tmp_path, capsys):
    (tmp_path / "models").mkdir()
    shutil.copy(views.MODEL, tmp_path / "models" / "dual_osc.va")
    shutil.copy(views.TABLES, tmp_path / "models" / "dual_osc_tables.va")
    patch = ROOT / "tests" / "faults" / "model_without_pair_capacitance.patch"
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    osdi = views.compile_model(tmp_path / "models" / "dual_osc.va", tmp_path / "dual_osc.osdi")
    configurations = [views.read_configuration(path) for path in views.CONFIGURATIONS]
    _, _, misses = views.check(configurations, views.read_reference(), tmp_path / "runs", osdi)
    unlisted, _ = views.judge(misses, views.listed_keys())
    config = tomllib.loads((ROOT / "signoff" / "dual_osc.toml").read_text())
    says = next(fault["says"] for fault in config["fault"] if fault["name"] == "model_without_pair_capacitance")
    assert any(f"MISS {miss}".startswith(says) for miss in unlisted)
