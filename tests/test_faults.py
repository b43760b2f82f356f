import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import tomllib

from test_cap_bank import group_stack_counts
from zarso import dac, runner

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
TAIL_WIDTH_DOUBLED = FAULTS / "tail_width_doubled.patch"
CUT_TRIM_CONTACT = FAULTS / "cut_trim_contact.patch"
MISSING_GUARD_RING = FAULTS / "missing_guard_ring.patch"
TT = {"process": "tt", "res": "typ", "cap": "typ", "inductor_scale": 1.0, "reference_scale": 1.0}

TAIL_FILES = ["xschem/tail_dac.sch", "layout/tail_dac.py"]
DOUBLED_DEVICES = {("tail_dac", name) for name in ("XMBASE", "XMU0", "XMU1", "XMU2", "XMU3", "XMDUM")}
HEADER_LINES = 3

# Files each patch touches, in order
PATCHES = {TAIL_WIDTH_DOUBLED: TAIL_FILES, CUT_TRIM_CONTACT: ["layout/cap_bank.py"],
           MISSING_GUARD_RING: ["layout/core_pair.py"]}

# The group that cut_trim_contact leaves without its stack
CUT_BANK = "cap_bank1"
CUT_GROUP = (0, "XA")


# PATCH FILE

def patch_text(path=TAIL_WIDTH_DOUBLED):
    if not path.is_file():
        pytest.fail(f"{path}: no patch")
    return path.read_text()


def named_files(text):
    """Files of the patch's --- and +++ lines, without their a/ and b/ prefixes, in order."""
    found = {"---": [], "+++": []}
    for line in text.splitlines():
        for marker, prefix in (("---", "a/"), ("+++", "b/")):
            if line.startswith(marker + " "):
                path = line.split()[1]
                if not path.startswith(prefix):
                    pytest.fail(f"{line!r} does not name a path under {prefix}")
                found[marker].append(path[len(prefix):])
    if found["---"] != found["+++"]:
        pytest.fail(f"old files {found['---']} and new files {found['+++']} differ")
    return found["+++"]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    lines = patch_text(patch).splitlines()
    assert "deliberate test bug" in " ".join(lines[:HEADER_LINES]).lower()
    assert not any(line.startswith(("--- ", "+++ ", "@@")) for line in lines[:HEADER_LINES])


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_touches_only_its_own_files(patch):
    assert named_files(patch_text(patch)) == PATCHES[patch]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_cleanly_to_a_copy(patch, tmp_path):
    for name in named_files(patch_text(patch)):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)],
                            cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output

    # patch reports a hunk only when it needs an offset or fuzz, or fails.
    assert "Hunk" not in output, output


# TRIM CONTACT CUT BY THE PATCH

def bank_stacks(project):
    """Via2 stacks of every group of both banks, drawn from a copy's layout source and sizes."""
    gds = project / "banks.gds"
    result = subprocess.run([sys.executable, "layout/cap_bank.py", str(gds)], cwd=project, capture_output=True,
                            text=True)
    assert result.returncode == 0 and gds.is_file(), result.stdout + result.stderr
    layout = db.Layout()
    layout.read(str(gds))
    return {name: group_stack_counts(layout, layout.cell(name)) for name in ("cap_bank1", "cap_bank2")}


def copy_for_layout(target):
    shutil.copytree(ROOT / "layout", target / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "sizes", target / "sizes")
    return target


def test_patch_leaves_only_the_cut_group_without_its_stack(tmp_path):
    clean = copy_for_layout(tmp_path / "clean")
    patched = copy_for_layout(tmp_path / "patched")
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(CUT_TRIM_CONTACT)], cwd=patched,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    before = bank_stacks(clean)
    after = bank_stacks(patched)
    assert CUT_GROUP in before[CUT_BANK]
    for name, counts in before.items():
        assert set(counts.values()) == {1}, name
        assert after[name].keys() == counts.keys()
        for group, count in after[name].items():
            assert count == (0 if (name, group) == (CUT_BANK, CUT_GROUP) else 1), (name, group)


# GUARD RING DROPPED BY THE PATCH

def fault_says(name):
    config = tomllib.loads((ROOT / "signoff" / "dual_osc.toml").read_text())
    return next(fault["says"] for fault in config["fault"] if fault["name"] == name)


def layout_check(project):
    """Build a copy's block and run its guard-ring check, as make layout-check does."""
    gds = project / "dual_osc.gds"
    build = subprocess.run([sys.executable, "layout/dual_osc.py", str(gds)], cwd=project, capture_output=True,
                           text=True)
    assert build.returncode == 0 and gds.is_file(), build.stdout + build.stderr
    return subprocess.run([sys.executable, "layout/check_guard_ring.py", str(gds)], cwd=project,
                          capture_output=True, text=True)


def test_patch_fails_the_guard_ring_check_with_its_message(tmp_path):
    clean = copy_for_layout(tmp_path / "clean")
    patched = copy_for_layout(tmp_path / "patched")
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(MISSING_GUARD_RING)], cwd=patched,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert layout_check(clean).returncode == 0
    failed = layout_check(patched)
    assert failed.returncode == 1
    assert fault_says("missing_guard_ring") in failed.stdout.splitlines()
    assert "core_pair_p: n-tap ring 0.600 um wide on VDD" in failed.stdout


# TAIL CURRENT WITH THE PATCH

def netlist(project, name, home, subcircuit):
    """Netlist one schematic of a copy with xschem, as the Makefile does."""
    options = "set top_is_subckt 1; set undo_type memory" if subcircuit else "set undo_type memory"
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc", "--tcl", options,
                             "-o", "build", "-N", f"{name}.spice", f"xschem/{name}.sch"],
                            cwd=project, capture_output=True, text=True, env=dict(os.environ, HOME=str(home)))
    path = project / "build" / f"{name}.spice"
    assert result.returncode == 0 and path.is_file() and path.stat().st_size > 0, result.stdout + result.stderr
    return path


def copy_for_netlist(target):
    shutil.copytree(ROOT / "xschem", target / "xschem")
    (target / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "tail_dac.py", target / "layout" / "tail_dac.py")
    return target


# xschem exits 1 with no netlist when HOME has no .xschem folder, so each run gets a HOME of its own.
@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    clean = copy_for_netlist(tmp_path_factory.mktemp("clean"))
    patched = copy_for_netlist(tmp_path_factory.mktemp("patched"))
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(TAIL_WIDTH_DOUBLED)], cwd=patched,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return {
        "clean": netlist(clean, "dual_osc", home, True),
        "patched": netlist(patched, "dual_osc", home, True),
        "testbench": netlist(clean, "tb_dac", home, False),
    }


def device_lines(path):
    """Each MOS line of a netlist by its subcircuit and instance name."""
    devices = {}
    subcircuit = None
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            subcircuit = words[1]
        elif words and words[0].upper().startswith("XM"):
            devices[subcircuit, words[0]] = line
    return devices


def test_patch_doubles_only_the_output_units_and_dummies(netlists):
    clean = device_lines(netlists["clean"])
    patched = device_lines(netlists["patched"])
    assert clean.keys() == patched.keys()
    changed = {name for name in clean if clean[name] != patched[name]}
    assert changed == DOUBLED_DEVICES
    width = runner.read_sizes()["tail_dac"]["unit_width"]
    for name in changed:
        assert f" W={width:g} " in clean[name]
        assert patched[name] == clean[name].replace(f" W={width:g} ", f" W={2 * width:g} ")


def test_patch_doubles_the_tail_current_at_the_tt_code(netlists, tmp_path, monkeypatch):
    monkeypatch.setattr(dac, "TESTBENCH", netlists["testbench"])
    code = runner.codes_for_die(TT)["tail"]
    currents = {}
    for name in ("clean", "patched"):
        folder = tmp_path / name
        folder.mkdir()
        currents[name] = dac.run_dac(runner.tt_environment(folder, netlists[name]), folder)[code]
    assert currents["clean"] > 0
    assert currents["patched"] / currents["clean"] == pytest.approx(2.0, rel=0.1)
