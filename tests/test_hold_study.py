from pathlib import Path

import pytest

from zarso import existence, hold_study

BLOCK = (Path(__file__).resolve().parent / "cases" / "hold_study_block.spice").read_text()

# Bank 1 at code 1 and bank 2 at code 1, so that bit 0 of each is closed and bit 1 of bank 2 is open
CODES = (6, 1, 1)


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X") or line.startswith("R")}


# STUDY COPIES

def test_closed_switches_become_resistors():
    edited = lines_of(hold_study.short_closed_switches(BLOCK, CODES))
    assert edited["RX4"] == "RX4 xbank_x2a0 xbank_x2b0 1m"
    assert edited["RX8"] == "RX8 xbank_x1a0 xbank_x1b0 1m"
    assert edited["X5"].startswith("X5 xbank_x2a1")
    assert "X4" not in edited


def test_no_closed_switch_fails():
    with pytest.raises(hold_study.StudyError):
        hold_study.short_closed_switches(BLOCK, (6, 0, 0))


def test_only_the_open_bits_pulls_are_lengthened():
    edited = lines_of(hold_study.lengthen_open_pulls(BLOCK, CODES))
    assert edited["X7"].endswith("l=16")
    assert edited["X6"].endswith("l=4")
    assert edited["X5"].endswith("l=0.5")


def test_scaled_switches_keep_their_lengths():
    edited = lines_of(hold_study.scale_devices(BLOCK, 2.0, hold_study.is_bank2_switch))
    assert "w=12.24 l=0.5" in edited["X4"] and "ad=3.672" in edited["X4"] and "pd=25.68" in edited["X4"]
    assert "w=24.48" in edited["X5"]
    assert edited["X8"] == lines_of(BLOCK)["X8"]
    assert edited["X3"] == lines_of(BLOCK)["X3"]


def test_pair_devices_by_polarity():
    n_only = lines_of(hold_study.scale_devices(BLOCK, 1.5, hold_study.is_n_pair_device))
    p_only = lines_of(hold_study.scale_devices(BLOCK, 0.5, hold_study.is_p_pair_device))
    assert "w=9 " in n_only["X1"] and "w=10 " in n_only["X2"]
    assert "w=5 " in p_only["X2"] and "w=6 " in p_only["X1"]
    assert n_only["X3"] == lines_of(BLOCK)["X3"]


def test_nothing_to_scale_fails():
    with pytest.raises(hold_study.StudyError):
        hold_study.scale_devices(BLOCK, 2.0, lambda match: False)


def test_element_goes_inside_the_cell():
    edited = hold_study.add_element(BLOCK, "Cstudy TA TB 100f")
    assert edited.index("Cstudy") < edited.index(".ends")


def test_netlist_without_ends_fails():
    with pytest.raises(hold_study.StudyError):
        hold_study.add_element(BLOCK.replace(".ends", ""), "Cstudy TA TB 100f")


# BEST CODE OF AN ATTEMPT

def cells(hot, cold):
    return [(660e6, existence.Existence(2, hot, "window", 660e6), 3e-3),
            (670e6, existence.Existence(2, cold, "window", 670e6), 4e-3)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_code_has_the_largest_least_margin_in_either_order(order):
    rows = [(17, cells(1.10, 1.20)), (18, cells(1.30, 1.05))]
    ordered = [rows[index] for index in order]
    assert hold_study.best_row(ordered)[0] == 17


def test_best_code_on_a_tie_is_the_lower():
    rows = [(18, cells(1.1, 1.2)), (17, cells(1.2, 1.1))]
    assert hold_study.best_row(rows)[0] == 17
