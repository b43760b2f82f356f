import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from zarso import runner

COPPER = 3.9e-3


def admittance(folder, temperature, scale=1.0, frequencies=(598e6, 600e6, 602e6)):
    """Admittance of the inductor model from an ngspice AC run, at each frequency."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    points = []
    for index, frequency in enumerate(frequencies):
        deck = folder / f"inductor_{index}.spice"
        deck.write_text("\n".join([
            "inductor model admittance",
            f".include {runner.INDUCTOR_MODEL}",
            f".temp {temperature}",
            f"X1 a 0 inductor scale={scale}",
            "V1 a 0 dc 0 ac 1",
            ".control",
            "set num_threads=1",
            f"ac lin 1 {frequency} {frequency}",
            "let current = -i(V1)",
            "print real(current) imag(current)",
            ".endc",
            ".end",
        ]) + "\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                check=True)
        parts = dict(re.findall(r"^(real|imag)\(current\) = (\S+)$", result.stdout, re.MULTILINE))
        assert set(parts) == {"real", "imag"}, result.stdout
        points.append(complex(float(parts["real"]), float(parts["imag"])))
    return np.array(frequencies), np.array(points)


def resonated_q(frequencies, points):
    """Q of the tank that this inductor forms with an ideal capacitor resonating at the middle frequency."""
    omega = 2 * math.pi * frequencies
    conductance = points[1].real
    susceptance = points.imag
    slope = (susceptance[2] - susceptance[0]) / (omega[2] - omega[0])
    return (omega[1] * slope - susceptance[1]) / (2 * conductance)


@pytest.mark.parametrize("temperature, hand", [
    (27, 12.0),
    (85, 12.0 / (1 + COPPER * (85 - 27))),
])
def test_q_at_600_mhz(tmp_path, temperature, hand):
    assert resonated_q(*admittance(tmp_path, temperature)) == pytest.approx(hand, abs=0.5)


def test_hot_q_is_lower_by_the_copper_coefficient(tmp_path):
    cold = resonated_q(*admittance(tmp_path, 27))
    hot = resonated_q(*admittance(tmp_path, 85))
    assert cold / hot == pytest.approx(1 + COPPER * 58, rel=0.01)


def test_scale_moves_the_inductance(tmp_path):
    low_frequency = (1e6, 1.001e6, 1.002e6)
    _, nominal = admittance(tmp_path, 27, 1.0, low_frequency)
    _, scaled = admittance(tmp_path, 27, 1.02, low_frequency)
    assert (1 / scaled[1]).imag / (1 / nominal[1]).imag == pytest.approx(1.02, rel=1e-3)
