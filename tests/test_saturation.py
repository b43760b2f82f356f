import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from zarso import bench, measure, runner, saturation, trim

CASES = Path(__file__).resolve().parent / "cases"
MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
UNIT = saturation.Unit("X39", MODEL)
DIE = trim.Die("tt", "typ", "typ", 1.0, 1.0)
STOP = bench.RELEASE + bench.WINDOW
VDSAT = 0.18


def write_record(path, least=0.1, unit=UNIT, swing=1.5, columns=None, stop=STOP, early=None):
    """A record of the state bench, with vds above vdsat by 300 mV but for one sample inside the settled window.

    early puts a second sample that far above vdsat before the window.
    """
    time = np.linspace(0, stop, 3201)
    phase = 2 * np.pi * 600e6 * time
    vdsat = np.full_like(time, VDSAT)
    vds = vdsat + 0.3
    vds[np.argmin(np.abs(time - (STOP - bench.SETTLED / 2)))] = VDSAT + least
    if early is not None:
        vds[np.argmin(np.abs(time - bench.RELEASE))] = VDSAT + early
    found = {"time": time, "v(ta)": 1.65 + swing / 2 * np.sin(phase), "v(tb)": 1.65 - swing / 2 * np.sin(phase),
             unit.vdsat: vdsat, unit.vds: unit.sign * vds}
    names = columns or list(found)
    np.savetxt(path, np.column_stack([found[name] for name in names]), header=" ".join(names), comments="")
    return path


def row(headroom, temperature=-40.0, state=1, swing=1.5):
    reading = saturation.Reading(swing, headroom, STOP, VDSAT + headroom, VDSAT)
    return saturation.Row(DIE, (temperature, 3.0), state, reading)


# HEADROOM

@pytest.mark.parametrize("least, saturated", [(1e-3, True), (0.0, False), (-1e-3, False)])
def test_headroom_just_above_and_below_zero(tmp_path, least, saturated):
    reading = saturation.read_run(write_record(tmp_path / "record.txt", least), UNIT)
    assert reading.headroom == pytest.approx(least, abs=1e-9)
    assert reading.vds == pytest.approx(VDSAT + least)
    assert reading.vdsat == pytest.approx(VDSAT)
    assert reading.time == pytest.approx(STOP - bench.SETTLED / 2, abs=1e-9)
    assert reading.saturated == saturated
    assert saturation.verdict([row(reading.headroom)])[0] == (0 if saturated else 1)


def test_dip_before_the_settled_window_is_not_counted(tmp_path):
    reading = saturation.read_run(write_record(tmp_path / "record.txt", 0.05, early=-0.05), UNIT)
    assert reading.headroom == pytest.approx(0.05)


@pytest.mark.parametrize("least, saturated", [(1e-3, True), (-1e-3, False)])
def test_unit_with_its_source_on_the_sink_is_read_with_vds_negated(tmp_path, least, saturated):
    unit = saturation.Unit("X65", MODEL, reversed=True)
    reading = saturation.read_run(write_record(tmp_path / "record.txt", least, unit=unit), unit)
    assert reading.headroom == pytest.approx(least, abs=1e-9)
    assert reading.saturated == saturated


# WORST RUN

@pytest.mark.parametrize("order", [1, -1])
def test_worst_run_is_the_least_headroom_in_either_order(order):
    rows = [row(0.05, 85.0, 2), row(0.02, -40.0, 1)][::order]
    assert saturation.worst_row(rows).reading.headroom == pytest.approx(0.02)
    code, last = saturation.verdict(rows)
    assert code == 0
    assert last.startswith("saturation: pass") and "-40 C, state 1 with 20.0 mV" in last


@pytest.mark.parametrize("order", [1, -1])
def test_worst_run_out_of_saturation_fails_in_either_order(order):
    rows = [row(0.03, 85.0, 2), row(-0.005, -40.0, 1)][::order]
    code, last = saturation.verdict(rows)
    assert code == 1
    assert last.startswith("saturation: fail") and "-40 C, state 1 with -5.0 mV" in last


def test_no_runs_fails():
    with pytest.raises(saturation.SaturationError, match="no runs"):
        saturation.verdict([])


# RUNS THAT FAIL

def test_run_that_never_started_fails(tmp_path):
    reading = saturation.read_run(write_record(tmp_path / "record.txt", swing=2e-3), UNIT)
    assert not reading.started and not reading.saturated and reading.headroom is None
    rows = [row(0.05), saturation.Row(DIE, (85.0, 3.0), 2, reading)]
    code, last = saturation.verdict(rows)
    assert code == 2
    assert last.startswith("saturation: fail") and "85 C, state 2 never started" in last
    assert saturation.table_lines(rows)[-1].endswith("| none | none | none | none |")


def test_record_without_the_vdsat_column_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", columns=["time", "v(ta)", "v(tb)", UNIT.vds])
    with pytest.raises(measure.MeasureError, match=re.escape(f"no column {UNIT.vdsat}")):
        saturation.read_run(path, UNIT)


def test_garbled_record_fails():
    with pytest.raises(measure.MeasureError, match="unparsed line"):
        saturation.read_run(CASES / "saturation_garbled_record.txt", UNIT)


def test_record_that_ends_before_the_window_does_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", stop=STOP - bench.SETTLED / 4)
    with pytest.raises(saturation.SaturationError, match="before"):
        saturation.read_run(path, UNIT)


# OUTPUT UNIT

def test_unit_with_its_drain_on_the_sink_is_taken_first():
    unit = saturation.read_unit(CASES / "saturation_units.spice")
    assert unit == saturation.Unit("X7", MODEL)
    assert unit.vectors == (f"@m.x1.x7.m{MODEL}[vdsat]", f"@m.x1.x7.m{MODEL}[vds]")


def test_unit_with_its_source_on_the_sink_is_found_reversed():
    assert saturation.read_unit(CASES / "saturation_reversed_unit.spice") == saturation.Unit("X65", MODEL, True)


def test_netlist_without_a_base_unit_fails():
    with pytest.raises(saturation.SaturationError, match="no always-on output unit"):
        saturation.read_unit(CASES / "saturation_no_base_unit.spice")


def test_netlist_without_the_block_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text((CASES / "saturation_units.spice").read_text().replace("dual_osc", "other"))
    with pytest.raises(saturation.SaturationError, match="no subcircuit dual_osc"):
        saturation.read_unit(path)


@pytest.mark.parametrize("netlist, jobs, message", [
    ("absent.spice", "2", "no extracted netlist"),
    (str(CASES / "saturation_units.spice"), "0", "not a positive count"),
])
def test_missing_netlist_or_no_jobs_exits_2(tmp_path, capsys, netlist, jobs, message):
    assert saturation.main(["--folder", str(tmp_path), "--netlist", str(tmp_path / netlist), "--jobs", jobs]) == 2
    assert message in capsys.readouterr().err


# BOTH ORIENTATIONS IN NGSPICE

def test_headroom_agrees_for_both_orientations_in_ngspice(tmp_path):
    forward = saturation.Unit("X39", MODEL)
    backward = saturation.Unit("X65", MODEL, reversed=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = "\n".join([
        "unit orientation probe",
        f".lib {kit} tt",
        ".subckt dual_osc sink gate",
        f"X39 sink gate 0 0 {MODEL} w=40 l=1",
        f"X65 0 gate sink 0 {MODEL} w=40 l=1",
        ".ends",
        "x1 sink gate dual_osc",
        "VSINK sink 0 0.6",
        "VGATE gate 0 1.0",
        ".control",
        "op",
        "print " + " ".join(forward.vectors + backward.vectors),
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "probe.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "probe.spice"], cwd=tmp_path, capture_output=True, text=True)
    values = dict(re.findall(r"^(@\S+) = (\S+)$", result.stdout, re.MULTILINE))
    headrooms = [unit.sign * float(values[unit.vds]) - float(values[unit.vdsat]) for unit in (forward, backward)]
    assert float(values[backward.vds]) < 0
    assert headrooms[0] > 0.3
    assert headrooms[1] == pytest.approx(headrooms[0], rel=1e-4)


# HAND CHECK OF VDSAT

def test_vdsat_agrees_with_the_gate_overdrive(tmp_path):
    unit = saturation.Unit("X39", MODEL)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = "\n".join([
        "unit vdsat against its overdrive",
        f".lib {kit} tt",
        ".temp 27",
        ".subckt dual_osc sink gate",
        f"X39 sink gate 0 0 {MODEL} w=40 l=1",
        f"XREF gate gate 0 0 {MODEL} w=40 l=1",
        ".ends",
        "x1 sink gate dual_osc",
        "IREF 0 gate 120u",
        "VSINK sink 0 1.0",
        ".control",
        "op",
        f"print v(gate) {unit.vdsat} {unit.quantity('vth')}",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "probe.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "probe.spice"], cwd=tmp_path, capture_output=True, text=True)
    values = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE)}

    # Long-channel square law at L = 1 um: vdsat is the gate overdrive.
    overdrive = values["v(gate)"] - values[unit.quantity("vth")]
    assert 0.1 < overdrive < 0.4
    assert values[unit.vdsat] == pytest.approx(overdrive, rel=0.15)


# CODES FROM THE TRIM TABLE

def write_table(path, rows):
    path.write_text(f"{runner.GENERATOR} test\nprocess,res,cap,inductor_scale,reference_scale,tail,cap1,cap2\n"
                    + "".join(f"{row}\n" for row in rows))
    return path


def test_codes_come_from_the_trim_table(tmp_path):
    table = write_table(tmp_path / "table.csv", ["tt,typ,typ,1.0,1.0,5,13,11", "ss,typ,typ,1.0,1.0,7,9,8"])
    assert saturation.trimmed_codes(trim.Die("ss", "typ", "typ", 1.0, 1.0), table) == (7, (9, 8))


def test_die_missing_from_the_trim_table_fails(tmp_path):
    table = write_table(tmp_path / "table.csv", ["tt,typ,typ,1.0,1.0,5,13,11"])
    with pytest.raises(runner.SimulationError):
        saturation.trimmed_codes(trim.Die("ff", "typ", "typ", 1.0, 1.0), table)


# MEND ATTEMPTS

MIRROR = """.subckt dual_osc VDD VSS IBIAS
X1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=12 pd=80.6 as=12 ps=80.6 w=40 l=1
X2 sink xdac_nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=12 pd=80.6 as=12 ps=80.6 w=40 l=1
X3 VSS xdac_g3 sink VSS sky130_fd_pr__nfet_g5v0d10v5 ad=12 pd=80.6 as=12 ps=80.6 w=40 l=1
X4 xdac_g0 xdac_tailb0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=4 l=0.5
X5 xdac_nbias EN IBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.3 as=0.6 ps=4.6 w=2 l=0.5
.ends
"""


def test_wide_mirror_scales_the_reference_and_the_units_only():
    edited = saturation.CHANGES["wide_mirror"][1](MIRROR).splitlines()
    widths = {line.split()[0]: re.search(r"\bw=(\S+)", line).group(1) for line in edited if line.startswith("X")}
    assert widths == {"X1": "80", "X2": "80", "X3": "80", "X4": "4", "X5": "2"}


def test_tail_capacitor_goes_inside_the_cell():
    edited = saturation.CHANGES["tail_cap"][1](MIRROR)
    assert edited.index("Cstudy sink VSS 10p") < edited.index(".ends")


def test_both_changes_are_the_two_in_turn():
    both = saturation.CHANGES["both"][1](MIRROR)
    assert both == saturation.CHANGES["tail_cap"][1](saturation.CHANGES["wide_mirror"][1](MIRROR))
    assert "w=80" in both and "Cstudy sink VSS 10p" in both
