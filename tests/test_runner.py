import ast
import subprocess
import time
from pathlib import Path

import pytest

from zarso import runner

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "zarso"

RC_CIRCUIT = """V1 in 0 PULSE(0 1 0 1n 1n 10n 20n)
R1 in out {rval}
C1 out 0 1p"""


def rc_deck(*control):
    return "\n".join(["tiny rc step", ".param rval=1k", RC_CIRCUIT, ".control", "set wr_singlescale",
                      "set wr_vecnames", "tran 0.1n 20n", *control, ".endc", ".end"]) + "\n"


# IMPORT DIRECTION

def imported_modules(path, top_only=False):
    """The zarso modules that a file imports, anywhere in it or at its top only."""
    tree = ast.parse(Path(path).read_text())
    found = set()
    for node in tree.body if top_only else ast.walk(tree):
        if isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("zarso."))
        elif isinstance(node, ast.ImportFrom):
            module = (node.module or "").split(".")
            if node.level == 0 and module[0] != "zarso":
                continue
            within = module[1:] if node.level == 0 else [part for part in module if part]
            found.update(within[:1] or [alias.name for alias in node.names])
    return found


def module_path(name):
    return PACKAGE / f"{name}.py"


@pytest.mark.parametrize("name", ["pair", "tank", "margin", "measure", "runner"])
def test_analysis_steps_do_not_import_the_bench(name):
    assert "bench" not in imported_modules(module_path(name))


def test_nothing_the_bench_imports_reaches_back_to_it():
    reached = set()
    waiting = list(imported_modules(module_path("bench")))
    while waiting:
        name = waiting.pop()
        if name not in reached:
            reached.add(name)
            waiting += imported_modules(module_path(name))
    assert "bench" not in reached
    assert {"margin", "pair", "runner", "tank"} <= imported_modules(module_path("bench"), top_only=True)


@pytest.mark.parametrize("text", [
    "import zarso.bench\n",
    "from zarso import measure, bench\n",
    "from zarso.bench import main\n",
    "from . import bench\n",
    "from .bench import main\n",
    "def later():\n    from zarso import bench\n",
])
def test_import_reading_sees_every_form(tmp_path, text):
    path = tmp_path / "probe.py"
    path.write_text(text)
    assert "bench" in imported_modules(path)


def test_import_reading_skips_other_packages(tmp_path):
    path = tmp_path / "probe.py"
    path.write_text("import bench\nfrom layout import bench\nimport numpy as np\n"
                    "def later():\n    from zarso import bench\n")
    assert imported_modules(path) == {"bench"}
    assert imported_modules(path, top_only=True) == set()


# RUNS THAT PASS

def test_run_with_every_output_and_measure_passes(tmp_path):
    deck = rc_deck("meas tran peak MAX v(out)", "wrdata record.txt v(out) v(in)")
    record = runner.simulate(deck, tmp_path, "rc", outputs={"record.txt": ("v(out)", "V(in)")}, measures=("peak",))
    assert record == tmp_path / "record.txt"
    assert "peak" in (tmp_path / "rc.log").read_text()


# RUNS THAT FAIL

def test_non_zero_exit_fails(tmp_path):
    with pytest.raises(runner.SimulationError, match=r"rc\.spice, see .*rc\.log: exit code 3"):
        runner.simulate(rc_deck("quit 3"), tmp_path, "rc")


def test_missing_measure_fails(tmp_path):
    deck = rc_deck("meas tran peak MAX v(out)")
    with pytest.raises(runner.SimulationError, match=r"rc\.spice, see .*rc\.log: no value of measure low$"):
        runner.simulate(deck, tmp_path, "rc", measures=("peak", "low"))


@pytest.mark.parametrize("line", ["meas tran peak_late MAX v(out) from=15n", "echo peak = failed"])
def test_measure_of_a_longer_name_or_without_a_number_is_not_taken(tmp_path, line):
    with pytest.raises(runner.SimulationError, match="no value of measure peak$"):
        runner.simulate(rc_deck(line), tmp_path, "rc", measures=("peak",))


def test_failed_measure_fails(tmp_path):
    deck = rc_deck("meas tran never WHEN v(out)=5")
    with pytest.raises(runner.SimulationError, match="never"):
        runner.simulate(deck, tmp_path, "rc", measures=("never",))


def test_missing_vector_fails(tmp_path):
    deck = rc_deck("wrdata record.txt v(out)")
    with pytest.raises(runner.SimulationError, match=r"rc\.spice, see .*rc\.log: record\.txt lacks v\(in\)$"):
        runner.simulate(deck, tmp_path, "rc", outputs={"record.txt": ("v(out)", "v(in)")})


def test_record_without_vector_names_fails(tmp_path):
    deck = rc_deck("unset wr_vecnames", "wrdata record.txt v(out)")
    with pytest.raises(runner.SimulationError, match=r"record\.txt lacks v\(out\)$"):
        runner.simulate(deck, tmp_path, "rc", outputs={"record.txt": ("v(out)",)})


def test_garbled_record_fails(tmp_path):
    deck = rc_deck("echo v(out garbled > record.txt")
    with pytest.raises(runner.SimulationError, match=r"record\.txt lacks v\(out\)$"):
        runner.simulate(deck, tmp_path, "rc", outputs={"record.txt": ("v(out)",)})


def test_missing_output_file_fails(tmp_path):
    deck = rc_deck("wrdata record.txt v(out)")
    with pytest.raises(runner.SimulationError, match="no sweep.txt$"):
        runner.simulate(deck, tmp_path, "rc", outputs={"sweep.txt": ("v(out)",)})


def test_output_of_an_earlier_run_is_not_taken(tmp_path):
    runner.simulate(rc_deck("wrdata sweep.txt v(out)"), tmp_path, "first", outputs={"sweep.txt": ("v(out)",)})
    with pytest.raises(runner.SimulationError, match="no sweep.txt$"):
        runner.simulate(rc_deck(), tmp_path, "second", outputs={"sweep.txt": ("v(out)",)})


def test_alterparam_of_an_absent_parameter_fails(tmp_path):
    deck = rc_deck("alterparam nothere = 2k", "reset", "tran 0.1n 20n", "wrdata record.txt v(out) v(in)")

    # ngspice exits 0 and writes the record here, so only the log shows the skipped alterparam.
    (tmp_path / "direct").mkdir()
    (tmp_path / "direct" / "rc.spice").write_text(deck)
    direct = subprocess.run(["ngspice", "-b", "rc.spice"], cwd=tmp_path / "direct", capture_output=True, text=True)
    assert direct.returncode == 0 and (tmp_path / "direct" / "record.txt").is_file()

    with pytest.raises(runner.SimulationError, match="Error: parameter 'nothere' not found"):
        runner.simulate(deck, tmp_path, "rc", outputs={"record.txt": ("v(out)", "v(in)")})


def test_error_prefix_is_read_as_ngspice_prints_it():
    assert runner.error_lines("  Error: parameter 'xyz' not found,\nError:x\nfine\n") == [
        "  Error: parameter 'xyz' not found,", "Error:x"]
    assert runner.error_lines("timestep too small\nsingular matrix\nan error here\n") == [
        "timestep too small", "singular matrix", "an error here"]
    assert runner.error_lines("no errors\nterror\n") == []


# PARALLEL RUNS

def test_run_all_keeps_the_task_order():
    assert runner.run_all([3, 1, 2], lambda task: task * 10, 2) == [30, 10, 20]


def test_run_all_raises_the_first_error_and_cancels_the_queue():
    started = []

    def work(task):
        started.append(task)
        if task == 0:
            raise runner.SimulationError("run 0 failed")
        time.sleep(0.01)
        return task

    with pytest.raises(runner.SimulationError, match="run 0 failed"):
        runner.run_all(list(range(50)), work, 1)
    assert len(started) < 50
