import re
import subprocess
import sys
from pathlib import Path

import pytest

from zarso import bench, runner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TT = {"process": "tt", "res": "typ", "cap": "typ", "inductor_scale": 1.0, "reference_scale": 1.0}


def tt_environment(folder):
    return runner.tt_environment(folder, ROOT / "build" / "netlist" / "dual_osc.spice")


# CODES OF A DIE

def test_committed_codes_cover_the_three_dies():
    for die in (TT, dict(TT, process="ss", res="high", cap="high", inductor_scale=1.02, reference_scale=0.9),
                dict(TT, process="ff", res="low", cap="low", inductor_scale=0.98, reference_scale=1.1)):
        codes = runner.codes_for_die(die)
        assert set(codes) == {"tail", "cap1", "cap2"}
        assert 0 <= codes["tail"] < 16
        for number, bits in zip((1, 2), runner.bank_bits()):
            assert 0 < codes[f"cap{number}"] < 2 ** bits - 1


def test_codes_are_read_by_die():
    path = CASES / "codes_two_dies.csv"
    assert runner.codes_for_die(TT, path) == {"TAIL": 7}
    assert runner.codes_for_die(dict(TT, inductor_scale=1.02), path) == {"TAIL": 9}


def test_table_rows_are_read_in_order():
    assert runner.read_table(CASES / "codes_two_dies.csv") == [
        (TT, {"TAIL": 7}),
        (dict(TT, inductor_scale=1.02), {"TAIL": 9}),
    ]


def test_committed_table_is_read_whole():
    rows = runner.read_table()
    assert rows[0] == (TT, runner.codes_for_die(TT))
    assert len(rows) == len(runner.CODES.read_text().splitlines()) - 2


@pytest.mark.parametrize("die", [
    dict(TT, inductor_scale=1.0201),
    dict(TT, reference_scale=0.9999),
    dict(TT, res="high"),
    dict(TT, process="nokit"),
])
def test_die_with_no_exact_row(die):
    with pytest.raises(runner.SimulationError, match="0 rows"):
        runner.codes_for_die(die, CASES / "codes_two_dies.csv")


UNREADABLE = [
    ("codes_garbled.csv", "unparsed row"),
    ("codes_no_scale.csv", "no column reference_scale"),
    ("codes_absent.csv", "no codes file"),
    ("codes_without_generator.csv", "codes_without_generator.csv: no generator line"),
    ("codes_short_row.csv", "codes_short_row.csv:3: unparsed row"),
]


@pytest.mark.parametrize("name, message", [("codes_repeated_die.csv", "2 rows"), *UNREADABLE])
def test_broken_codes_file(name, message):
    with pytest.raises(runner.SimulationError, match=message):
        runner.codes_for_die(TT, CASES / name)


@pytest.mark.parametrize("name, message", UNREADABLE)
def test_unreadable_table(name, message):
    with pytest.raises(runner.SimulationError, match=message):
        runner.read_table(CASES / name)


def test_codes_without_code_pins_stop_the_bench(tmp_path, monkeypatch):
    environment = tt_environment(tmp_path)
    environment["SIGNOFF_INDUCTOR_SCALE"] = "1.02"
    monkeypatch.setattr(runner, "CODES", CASES / "codes_two_dies.csv")
    with pytest.raises(runner.SimulationError, match="no such code pins"):
        bench.run_state(1, environment)


def test_codes_without_a_tail_code_stop_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "CODES", CASES / "codes_without_tail.csv")
    with pytest.raises(runner.SimulationError, match="no tail or cap1 or cap2 code"):
        bench.run_state(1, tt_environment(tmp_path))


def tt_code():
    return runner.codes_for_die(TT)["tail"]


def tt_banks():
    return runner.bank_codes(runner.codes_for_die(TT))


@pytest.mark.parametrize("code, bits", [(0, (0, 0, 0, 0)), (1, (1, 0, 0, 0)), (8, (0, 0, 0, 1)), (15, (1, 1, 1, 1))])
def test_tail_code_bits(code, bits):
    assert runner.tail_parameters(code) == {f"tail{bit}": value for bit, value in enumerate(bits)}


@pytest.mark.parametrize("code", [-1, 16, 7.0, True, "7"])
def test_tail_code_out_of_range(code):
    with pytest.raises(runner.SimulationError, match="tail code"):
        runner.tail_parameters(code)


@pytest.mark.parametrize("text, message", [
    ("[tail_dac]\nibias_nominal_ua = 0\n", "not a positive number"),
    ("[tail_dac]\nunit_width = 10.0\n", "no ibias_nominal_ua"),
    ("[tail_dac\n", "sizes.toml"),
])
def test_broken_sizes_file(tmp_path, text, message):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(runner.SimulationError, match=message):
        runner.ibias_nominal(path)
    with pytest.raises(runner.SimulationError, match="no sizes file"):
        runner.ibias_nominal(tmp_path / "absent.toml")


def test_environment_without_a_die():
    with pytest.raises(runner.SimulationError, match="SIGNOFF_PROCESS"):
        runner.die_from_environment({})
    with pytest.raises(runner.SimulationError, match="not a number"):
        runner.die_from_environment({"SIGNOFF_PROCESS": "tt", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ",
                                    "SIGNOFF_INDUCTOR_SCALE": "one", "SIGNOFF_REFERENCE_SCALE": "1"})


# DECK

def test_testbench_keeps_the_bench_and_drops_the_block():
    lines = runner.testbench_lines(CASES / "tb_state_netlist.spice")
    assert any(line.startswith("x1 ") for line in lines)
    assert not any(line.lower().startswith((".subckt", ".ends", ".end", ".global", "xmn1", "xmref")) for line in lines)


def test_testbench_without_the_block():
    with pytest.raises(runner.SimulationError, match="no instance x1"):
        runner.testbench_lines(CASES / "tb_without_block.spice")
    with pytest.raises(runner.SimulationError, match="missing"):
        runner.testbench_lines(CASES / "tb_absent.spice")


@pytest.mark.parametrize("state, shorted, victim_tone", [(1, "short2=1", "6.6e+08"), (2, "short1=1", "5.4e+08")])
def test_deck_shorts_and_kicks_the_victim(tmp_path, state, shorted, victim_tone):
    deck = bench.state_deck(state, tt_environment(tmp_path), tt_code(), cap_codes=tt_banks())
    parameters = next(line for line in deck.splitlines() if line.startswith(".param ibias_nominal"))
    assert shorted in parameters and f"kick{3 - state}=1" in parameters
    assert f"victim_tone={victim_tone}" in parameters
    seeds = dict(re.findall(r"v\((\w+)\)=\{seed_cm([-+][0-9.e-]+)\}", deck))
    across_active = ("TA", "TM") if state == 1 else ("TM", "TB")
    assert float(seeds[across_active[0]]) - float(seeds[across_active[1]]) == pytest.approx(50e-6)
    shorted_nodes = ("TM", "TB") if state == 1 else ("TA", "TM")
    assert seeds[shorted_nodes[0]] == seeds[shorted_nodes[1]]
    assert "tran 4e-11 3.2e-06 0 4e-11" in deck


def test_ngspice_error_stops_the_run(tmp_path):
    with pytest.raises(runner.SimulationError, match="ngspice failed"):
        runner.simulate("broken deck\nR1 a\n.end\n", tmp_path, "broken")


def test_bench_command_exits_non_zero_on_failure(tmp_path):
    environment = tt_environment(tmp_path)
    environment["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    result = subprocess.run([sys.executable, "-m", "zarso.bench", "state1"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert "= " not in result.stdout


def test_max_step_reads_spice_units():
    assert runner.spice_number("20p") == pytest.approx(20e-12)
    assert runner.spice_number("4e-11") == pytest.approx(40e-12)
    with pytest.raises(Exception):
        runner.spice_number("twenty")


# SECOND SIMULATION

MEASURES = """let vd = v(TA)-v(TB)
meas tran top max vd from=3.0u to=3.2u
meas tran bottom min vd from=3.0u to=3.2u
meas tran middle avg vd from=3.0u to=3.2u
meas tran first when vd=middle rise=1 from=3.0u
meas tran last when vd=middle rise=101 from=3.0u
let freq_mhz = 100/(last-first)/1e6
let swing_v = max(top, -bottom)
echo "freq_mhz = $&freq_mhz"
echo "swing_v = $&swing_v"
"""


def test_bench_agrees_with_ngspice_measures(tmp_path):
    bench_folder = tmp_path / "bench"
    meas_folder = tmp_path / "meas"
    bench_folder.mkdir()
    meas_folder.mkdir()
    environment = tt_environment(bench_folder)
    deck = bench.state_deck(1, environment, tt_code(), cap_codes=tt_banks())
    assert "wrdata record.txt" in deck
    (meas_folder / "meas.spice").write_text(re.sub(r"^wrdata .*$", MEASURES, deck, flags=re.MULTILINE))
    measured = subprocess.Popen(["ngspice", "-b", "meas.spice"], cwd=meas_folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    result = subprocess.run([sys.executable, "-m", "zarso.bench", "state1"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    meas_output, _ = measured.communicate()
    assert result.returncode == 0, result.stderr
    ours = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    theirs = dict(re.findall(r"^(freq_mhz|swing_v) = (\S+)$", meas_output, re.MULTILINE))
    assert set(theirs) == {"freq_mhz", "swing_v"}, meas_output
    assert float(ours["freq_mhz"]) == pytest.approx(float(theirs["freq_mhz"]), rel=5e-4)
    assert float(ours["swing_v"]) == pytest.approx(float(theirs["swing_v"]), rel=5e-3)
    assert float(ours["hold_us"]) == pytest.approx(2.2)


# LOSSY TANK 1

def test_lossy_tank_one_holds_at_q8_and_not_at_q6(tmp_path):
    runs = {}
    for loss in (1.5, 2.0):
        folder = tmp_path / f"loss_{loss}"
        folder.mkdir()
        deck = bench.state_deck(1, tt_environment(folder), tt_code(), losses=(loss, 1.0), cap_codes=tt_banks())
        (folder / "state1.spice").write_text(deck)
        runs[loss] = (folder, subprocess.Popen(["ngspice", "-b", "state1.spice"], cwd=folder,
                                               stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL))
    figures = {}
    for loss, (folder, process) in runs.items():
        assert process.wait() == 0
        figures[loss] = bench.state_figures(folder / "record.txt", 1)
    assert figures[1.5]["hold_us"] == pytest.approx(2.2)
    assert figures[1.5]["swing_v"] > 1.0
    assert figures[2.0]["hold_us"] < 2.0


# INDUCTOR MODEL

def test_model_inductance_is_read_from_the_model():
    assert runner.model_inductance() == pytest.approx(27e-9)


@pytest.mark.parametrize("text, message", [
    ("* no parameter\n", "no .param inductance"),
    (".param inductance=27x9\n", "not a number"),
])
def test_model_without_its_inductance(tmp_path, text, message):
    path = tmp_path / "inductor.spice"
    path.write_text(text)
    with pytest.raises(runner.SimulationError, match=message):
        runner.model_inductance(path)
    with pytest.raises(runner.SimulationError, match="no inductor model"):
        runner.model_inductance(tmp_path / "absent.spice")


@pytest.mark.parametrize("codes, message", [
    ((32, 0), "cap1 code 32"),
    ((0, -1), "cap2 code -1"),
    ((1.0, 0), "cap1 code 1.0"),
])
def test_bank_code_out_of_range_fails(codes, message):
    with pytest.raises(runner.SimulationError, match=message):
        runner.cap_parameters(codes)


def test_bank_codes_drive_their_bits():
    parameters = runner.cap_parameters((0b10110, 0b00001))
    assert [parameters[f"cap1_{bit}"] for bit in range(5)] == [0, 1, 1, 0, 1]
    assert [parameters[f"cap2_{bit}"] for bit in range(5)] == [1, 0, 0, 0, 0]
