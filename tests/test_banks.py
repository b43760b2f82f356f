import math

import pytest

from zarso import banks, runner

INDUCTANCE = 27e-9


def bank(**changes):
    values = dict(bits=5, unit_side=5.73, fixed_units=4, fixed_side=16.98, switch_widths=(8.0, 16.0, 32.0, 21.33, 25.6),
                  switch_fingers=(1, 1, 1, 3, 5))
    values.update(changes)
    return banks.Bank(**values)


def lc_tone(capacitance):
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * capacitance))


def synthetic_tones(fixed, step, codes, index=0, centre=(16, 16)):
    """Tones of a plain LC tank whose capacitance rises by step a code, as run_tones returns them."""
    tones = {}
    for code in codes:
        pair = list(centre)
        pair[index] = code
        found = [None, None]
        found[index] = lc_tone(fixed + code * step)
        tones[tuple(pair)] = tuple(found)
    return tones


# MIM GEOMETRY

def test_edge_growth_adds_the_edge_charge():
    for side in (4.71, 16.98):
        growth = banks.edge_growth(side, side)
        added = banks.mim_capacitance(side + growth) - banks.mim_capacitance(side)
        assert added == pytest.approx(0.42e-15 * 4 * side, rel=1e-9)


def test_side_for_inverts_the_unit_capacitance():
    for side in (2.0, 5.73, 29.5):
        assert banks.side_for(banks.mim_capacitance(side)) == pytest.approx(side, abs=banks.GRID / 2)


def test_every_mim_unit_grows():
    text = ("XC1 TA TM sky130_fd_pr__cap_mim_m3_1 W=16.98 L=16.98 MF=4 m=4\n"
            "XC1A0 TA X1A0 sky130_fd_pr__cap_mim_m3_1 W=5.73 L=5.73 MF=1 m=1\n")
    grown = banks.with_edge_charge(text)
    assert f"W={16.98 + banks.edge_growth(16.98, 16.98):.4f}" in grown
    assert f"L={5.73 + banks.edge_growth(5.73, 5.73):.4f}" in grown
    assert "MF=4 m=4" in grown


def test_netlist_without_a_mim_fails():
    with pytest.raises(banks.BankError, match="no cap_mim_m3_1"):
        banks.with_edge_charge("XM1 a b c d sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1\n")


# SWITCHES

def test_switches_give_the_quality_factor():
    sized = banks.switch_widths(bank(), 540e6)
    step = banks.mim_capacitance(5.73) / 2
    lsb = banks.ON_RESISTANCE_WIDTH * banks.QUALITY * 2 * math.pi * 540e6 * step
    assert sized.switch_widths[0] * sized.switch_fingers[0] == pytest.approx(lsb, abs=banks.GRID)
    for bit, (width, count) in enumerate(zip(sized.switch_widths, sized.switch_fingers)):
        assert count % 2 == 1
        assert width <= banks.MAX_FINGER
        assert width * count == pytest.approx(lsb * 2 ** bit, rel=0.01)


# TABLES

def test_bank_table_round_trip():
    assert banks.Bank.from_table(bank().table(), "bank1") == bank()


@pytest.mark.parametrize("change, message", [
    ({"switch_fingers": [1, 1, 2, 3, 5]}, "even finger count"),
    ({"switch_widths": [8.0, 16.0]}, "other than 5 bits"),
    ({"unit_side": "wide"}, "not a positive number"),
    ({"bits": 0}, "not a positive whole number"),
])
def test_garbled_bank_table_fails(change, message):
    table = bank().table()
    table.update(change)
    with pytest.raises(banks.BankError, match=message):
        banks.Bank.from_table(table, "bank1")


def test_missing_bank_table_fails():
    with pytest.raises(banks.BankError, match=r"no \[bank2\]"):
        banks.read_banks({"bank1": bank().table()})


def test_bank_table_without_a_key_fails():
    table = bank().table()
    del table["fixed_side"]
    with pytest.raises(banks.BankError, match="fixed_side"):
        banks.Bank.from_table(table, "bank1")


# FITS

def test_fit_of_a_plain_tank_is_exact():
    fixed, step = 3.0e-12, 35e-15
    tones = synthetic_tones(fixed, step, (0, 7, 15, 23, 31))
    fit = banks.fit_bank(tones, 0, (16, 16))
    assert fit.tone_at(20) == pytest.approx(lc_tone(fixed + 20 * step), rel=1e-9)
    assert fit.code_for(lc_tone(fixed + 12.5 * step)) == pytest.approx(12.5, abs=1e-6)

    # The first step is the largest, about half the relative capacitance step.
    assert fit.largest_step() == pytest.approx(step / fixed / 2, rel=0.02)


def test_fit_leaves_out_codes_without_a_tone():
    tones = synthetic_tones(3.0e-12, 35e-15, (0, 7, 15, 23, 31))
    tones[(31, 16)] = (None, None)
    fit = banks.fit_bank(tones, 0, (16, 16))
    assert fit.code_for(lc_tone(3.0e-12 + 10 * 35e-15)) == pytest.approx(10, abs=1e-6)


def test_fit_on_one_code_fails():
    tones = synthetic_tones(3.0e-12, 35e-15, (0, 31))
    tones[(31, 16)] = (None, None)
    with pytest.raises(banks.BankError, match="at 1 of its codes"):
        banks.fit_bank(tones, 0, (16, 16))


def test_rising_tone_fails():
    tones = synthetic_tones(3.0e-12, -35e-15, (0, 15, 31))
    with pytest.raises(banks.BankError, match="does not fall"):
        banks.fit_bank(tones, 0, (16, 16))


def test_fit_of_the_second_bank_reads_the_second_tone():
    tones = synthetic_tones(2.0e-12, 24e-15, (0, 15, 31), index=1, centre=(10, 10))
    fit = banks.fit_bank(tones, 1, (10, 10))
    assert fit.tone_at(15) == pytest.approx(lc_tone(2.0e-12 + 15 * 24e-15), rel=1e-9)


# REACH

def fit_for(fixed, step=35e-15):
    return banks.fit_bank(synthetic_tones(fixed, step, (0, 15, 31)), 0, (16, 16))


def capacitance_for(tone):
    return 1 / ((2 * math.pi * tone) ** 2 * INDUCTANCE)


@pytest.mark.parametrize("order", [1, -1])
def test_reach_takes_the_lowest_and_highest_in_any_order(order):
    target = capacitance_for(runner.TONES[0])
    fits = [fit_for(target - 5 * 35e-15), fit_for(target - 25 * 35e-15), fit_for(target - 12 * 35e-15)][::order]
    found = banks.reach(fits, 0, fits[:1])
    assert found.lowest == pytest.approx(5, abs=1e-6)
    assert found.highest == pytest.approx(25, abs=1e-6)
    assert found.widest_step == max(fit.largest_step() for fit in fits)
    assert found.largest_step == fits[0].largest_step()


@pytest.mark.parametrize("lowest, highest, fits", [
    (2.0, 29.0, True),
    (1.99, 29.0, False),
    (2.0, 29.01, False),
])
def test_reach_guard_at_both_ends(lowest, highest, fits):
    assert banks.Reach(lowest, highest, 0.005, 0.01).fits(bank()) is fits


def test_reach_with_a_step_just_past_the_limit_fails():
    assert banks.Reach(5, 20, banks.STEP_LIMIT, 0.01).fits(bank())
    assert not banks.Reach(5, 20, banks.STEP_LIMIT * 1.001, 0.01).fits(bank())
    assert banks.Reach(5, 20, 0.005, banks.WIDEST_STEP).fits(bank())
    assert not banks.Reach(5, 20, 0.005, banks.WIDEST_STEP * 1.001).fits(bank())


def test_resized_bank_puts_the_targets_inside_the_guard():
    # Plain LC tanks whose MIM scales the fixed part and the units alike, as a process corner does.
    old = bank()
    parasitic = 0.1e-12
    scales = (0.89, 1.0, 1.115)

    def fits_of(sized):
        return [fit_for(parasitic + scale * sized.fixed, scale * sized.step) for scale in scales]

    found = banks.reach(fits_of(old), 0, fits_of(old)[1:2])
    assert not found.fits(old)
    new = banks.resized(old, found, runner.TONES[0])
    again = banks.reach(fits_of(new), 0, fits_of(new)[1:2])
    assert again.fits(new)
    assert again.lowest == pytest.approx(banks.GUARD, abs=1.0)


def test_range_that_no_bank_spans_fails():
    with pytest.raises(banks.BankError, match="spans"):
        banks.resized(bank(), banks.Reach(0, 500, 0.005, 0.01), runner.TONES[0])


# CODES AND LANDING

@pytest.mark.parametrize("offset", [0.3, 0.7])
def test_nearest_code_takes_the_closer_code(offset):
    fixed, step = 3.0e-12, 35e-15
    fit = fit_for(fixed, step)
    tone = lc_tone(fixed + (10 + offset) * step)
    code, error = banks.nearest_code(fit, tone, bank())
    assert code == (10 if offset < 0.5 else 11)
    assert error == pytest.approx(fit.tone_at(code) / tone - 1)


@pytest.mark.parametrize("error, missed", [(0.0099, False), (-0.0099, False), (0.0101, True), (-0.0101, True)])
def test_landing_within_one_percent(error, missed):
    tones = (540e6 * (1 + error), 660e6)
    _, found = banks.check_landing(tones)
    assert bool(found) is missed
    _, found = banks.check_landing((540e6, 660e6 * (1 + error)))
    assert bool(found) is missed


def test_landing_without_a_tone_fails():
    with pytest.raises(banks.BankError, match="no zero-phase point"):
        banks.check_landing((540e6, None))


def test_code_pairs_hold_the_other_bank_at_its_centre():
    pairs = banks.code_pairs((bank(), bank()), (9, 21))
    assert (0, 21) in pairs and (31, 21) in pairs
    assert (9, 0) in pairs and (9, 28) in pairs and (9, 31) in pairs
    assert len(pairs) == 18
