from pathlib import Path

import pytest

from zarso.timestep import device_count, step_agreement

FINE = {"freq_mhz": 540.0, "swing_v": 2.0}


@pytest.mark.parametrize("coarse, within", [
    ({"freq_mhz": 540.0 * 1.0024, "swing_v": 2.0}, True),
    ({"freq_mhz": 540.0 * 1.0026, "swing_v": 2.0}, False),
    ({"freq_mhz": 540.0 * 0.9974, "swing_v": 2.0}, False),
    ({"freq_mhz": 540.0, "swing_v": 2.0 * 1.0099}, True),
    ({"freq_mhz": 540.0, "swing_v": 2.0 * 1.0101}, False),
    ({"freq_mhz": 540.0, "swing_v": 2.0 * 0.9899}, False),
])
def test_limits_either_side(coarse, within):
    assert step_agreement(coarse, FINE)[2] is within


def test_runs_in_both_orders():
    low, high = {"freq_mhz": 540.0, "swing_v": 2.0}, {"freq_mhz": 541.0, "swing_v": 2.05}
    forward, backward = step_agreement(low, high), step_agreement(high, low)
    assert forward[2] is backward[2] is False
    assert forward[0] == pytest.approx(backward[0], rel=0.01)


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="swing_v"):
        step_agreement({"freq_mhz": 540.0}, FINE)


# DEVICE COUNT

CASES = Path(__file__).resolve().parent / "cases"


def test_devices_counted_by_kind_over_continuation_lines():
    counts = device_count(CASES / "device_count.spice")
    assert counts == {"nfet_g5v0d10v5": 2, "pfet_g5v0d10v5": 1, "cap_mim_m3_1": 1, "parasitic C": 2}


def test_instance_without_a_kit_device_fails(tmp_path):
    netlist = tmp_path / "dual_osc.spice"
    netlist.write_text((CASES / "device_count.spice").read_text().replace("sky130_fd_pr__cap_mim_m3_1", "mystery"))
    with pytest.raises(ValueError, match="no kit device"):
        device_count(netlist)


def test_netlist_without_devices_fails(tmp_path):
    netlist = tmp_path / "dual_osc.spice"
    netlist.write_text("* empty\n.subckt dual_osc A B\n.ends\n")
    with pytest.raises(ValueError, match="no device instances"):
        device_count(netlist)
