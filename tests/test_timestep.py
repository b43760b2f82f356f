import pytest

from zarso.timestep import step_agreement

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
