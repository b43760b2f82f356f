import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from zarso import bench, dac, runner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TT = {"process": "tt", "res": "typ", "cap": "typ", "inductor_scale": 1.0, "reference_scale": 1.0}


def case(name):
    return dac.read_currents(CASES / name)


# CURRENTS FILE

def test_healthy_sequence_passes():
    currents = case("dac_healthy.txt")
    assert len(currents) == 16
    assert currents[0] == pytest.approx(800e-6) and currents[15] == pytest.approx(2300.3e-6)
    assert dac.check_steps(currents) == []


@pytest.mark.parametrize("name, message", [
    ("dac_absent.txt", "no currents file"),
    ("dac_garbled.txt", ":8: unparsed line"),
    ("dac_no_current.txt", ":8: unparsed line"),
    ("dac_missing_code.txt", "no current for code 11$"),
    ("dac_repeated_code.txt", ":6: code 4 repeated"),
    ("dac_code_out_of_range.txt", ":17: code 16"),
    ("dac_sourced.txt", "code 3 sinks no current"),
])
def test_broken_currents_file(name, message):
    with pytest.raises(bench.BenchError, match=message):
        case(name)


# STEPS

def test_reversed_step_fails():
    failures = dac.check_steps(case("dac_reversed_step.txt"))
    assert any(failure.startswith("code 9 at 1580.000 uA is not above code 8") for failure in failures)
    assert any(failure.startswith("step into code 9 is -0.2000 LSB") for failure in failures)


@pytest.mark.parametrize("name, code, step", [
    ("dac_step_long_over.txt", 6, 1.5001),
    ("dac_step_short_over.txt", 6, 0.4999),
])
def test_step_just_past_half_an_lsb_fails(name, code, step):
    currents = case(name)
    assert dac.lsb(currents) == pytest.approx(100e-6, rel=1e-12)
    assert dac.check_steps(currents) == [f"step into code {code} is {step:.4f} LSB, more than 0.5 LSB from one LSB"]


@pytest.mark.parametrize("name, step", [("dac_step_long_under.txt", 1.4999), ("dac_step_short_under.txt", 0.5001)])
def test_step_just_inside_half_an_lsb_passes(name, step):
    currents = case(name)
    assert dac.steps(currents)[5] == pytest.approx(step, abs=1e-9)
    assert dac.check_steps(currents) == []


@pytest.mark.parametrize("name, code, step", [("dac_worst_early.txt", 3, 1.4), ("dac_worst_late.txt", 10, 0.6)])
def test_worst_step_is_furthest_from_one_lsb(name, code, step):
    found = dac.worst_step(case(name))
    assert found[0] == code and found[1] == pytest.approx(step)


def test_flat_full_scale_fails_without_steps():
    currents = [1e-3] * 16
    assert dac.check_steps(currents)[-1] == "code 15 is not above code 0, so the LSB is not positive"
    with pytest.raises(bench.BenchError, match="not above code 0"):
        dac.steps(currents)


@pytest.mark.parametrize("change, message", [
    (lambda currents: currents[:-1], "15 currents"),
    (lambda currents: currents + [2.4e-3], "17 currents"),
    (lambda currents: currents[:4] + [math.nan] + currents[5:], "not a finite number"),
    (lambda currents: currents[:4] + [math.inf] + currents[5:], "not a finite number"),
])
def test_check_of_a_wrong_sequence_raises(change, message):
    with pytest.raises(bench.BenchError, match=message):
        dac.check_steps(change(case("dac_healthy.txt")))


# DECK

def test_deck_walks_the_codes_in_one_run(tmp_path):
    deck = dac.dac_deck(runner.tt_environment(tmp_path, dac.BLOCK_NETLIST))
    lines = deck.splitlines()
    assert f".include {dac.BLOCK_NETLIST}" in lines
    parameters = next(line for line in lines if line.startswith(".param ")).split()[1:]
    assert {"tail0=0", "tail1=0", "tail2=0", "tail3=0", "sink_voltage=0.6"} <= set(parameters)
    assert all(value.endswith("=0") for value in parameters if value.startswith("cap"))
    assert not any(line.lower().startswith(".subckt tail_dac") for line in lines)
    assert lines.count("op") == 16 and lines.count("reset") == 15 and lines.count("destroy all") == 16
    assert "echo 0 $&current > currents.txt" in lines and "echo 15 $&current >> currents.txt" in lines
    code5 = lines.index("echo 5 $&current >> currents.txt")
    assert lines[code5 - 7:code5 - 3] == [f"alterparam tail{bit} = {value}" for bit, value in enumerate((1, 0, 1, 0))]


def test_command_names_deck_and_log_when_it_cannot_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(dac, "BLOCK_NETLIST", tmp_path / "absent.spice")
    assert dac.main(["--folder", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert "ngspice failed" in error
    assert f"deck {tmp_path / 'dac.spice'}, log {tmp_path / 'dac.log'}" in error


def test_command_lists_the_failures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(dac, "run_dac", lambda environment, folder: case("dac_reversed_step.txt"))
    assert dac.main(["--folder", str(tmp_path)]) == 1
    output = capsys.readouterr().out.splitlines()
    assert [line.split(" is ")[0] for line in output[-3:]] == [
        "dac check: code 9 at 1580.000 uA", "dac check: step into code 9", "dac check: step into code 10"]
    assert "dac check: pass" not in output


# RUN AT TT

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dac")
    result = subprocess.run([sys.executable, "-m", "zarso.dac", "--folder", str(folder)], cwd=ROOT,
                            capture_output=True, text=True, env=os.environ)
    assert result.returncode in (0, 1), result.stderr
    return result, dac.read_currents(folder / dac.CURRENTS)


def test_command_prints_the_table_and_a_verdict(tt_run):
    result, currents = tt_run
    lines = result.stdout.splitlines()
    assert lines[0] == "code  current uA  step LSB"
    assert [int(line.split()[0]) for line in lines[1:17]] == list(range(16))
    assert float(lines[16].split()[1]) == pytest.approx(currents[15] * 1e6, abs=1e-3)
    assert lines[17].startswith("LSB ")
    verdict = "dac check: pass" if result.returncode == 0 else "dac check: "
    assert lines[18].startswith(verdict)


def test_end_codes_match_the_hand_calculation(tt_run):
    _, currents = tt_run
    sizes = runner.read_sizes()["tail_dac"]
    unit = runner.ibias_nominal() * sizes["lsb_fingers"] / sizes["reference_fingers"]
    assert currents[0] == pytest.approx(sizes["base_lsb"] * unit, rel=0.1)
    assert currents[15] == pytest.approx((sizes["base_lsb"] + 15) * unit, rel=0.1)


# SECOND SIMULATION

def mirror_deck(code):
    sizes = runner.read_sizes()["tail_dac"]
    width, length = sizes["unit_width"], sizes["unit_length"]
    fingers = {"XREF GATE GATE": sizes["reference_fingers"],
               "XUNIT SINK GATE": sizes["lsb_fingers"] * (sizes["base_lsb"] + code)}
    geometry = (f"L={length:g} W={width:g} nf=1 ad={0.29 * width:g} as={0.29 * width:g} "
                f"pd={2 * (width + 0.29):g} ps={2 * (width + 0.29):g} nrd={0.29 / width:g} nrs={0.29 / width:g} "
                "sa=0 sb=0 sd=0")
    return "\n".join([
        "tail DAC code by hand, one reference diode and the unit devices",
        f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".temp 27",
        f"IREF 0 GATE {runner.ibias_nominal():g}",
        *(f"{devices} 0 0 sky130_fd_pr__nfet_g5v0d10v5 {geometry} mult={count} m={count}"
          for devices, count in fingers.items()),
        f"VSINK SINK 0 {dac.SINK_VOLTAGE:g}",
        ".control",
        "set num_threads=1",
        "op",
        "let current = -i(vsink)",
        "echo $&current > point.txt",
        ".endc",
        ".end",
    ]) + "\n"


def test_tt_code_matches_a_hand_built_mirror(tt_run, tmp_path):
    _, currents = tt_run
    code = runner.codes_for_die(TT)["tail"]
    runner.simulate(mirror_deck(code), tmp_path, "mirror")
    by_hand = float((tmp_path / "point.txt").read_text())
    assert by_hand > 0
    assert currents[code] == pytest.approx(by_hand, rel=0.02)
