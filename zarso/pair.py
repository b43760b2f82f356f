import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zarso import measure, runner

TESTBENCH = runner.ROOT / "build" / "netlist" / "tb_pair.spice"
SWEEP_VECTORS = ("i(vpair)",)

# The sweep reaches the devices' 5 V rating, past the widest fit window of the corners (3.9 V at ff_cold).
SWEEP_LIMIT = 5.0
SWEEP_STEP = 0.01
WINDOW_FACTOR = 1.2
WINDOW_FLOOR = 0.3
MINIMUM_POINTS = 21


@dataclass(frozen=True)
class CubicFit:
    k1: float
    k3: float
    window: float
    residual: float
    points: int

    def describe(self):
        return (f"f(v) = {self.k1 * 1e3:.4g} mS v {self.k3 * 1e3:+.4g} mA/V3 v^3 over +-{self.window:.3g} V, "
                f"{self.points} points, rms residual {self.residual * 1e6:.3g} uA")


# WINDOW AND FIT

def fit_window(expected_swing):
    if not np.isfinite(expected_swing) or expected_swing < 0:
        raise measure.MeasureError(f"expected swing {expected_swing} is not a swing")
    return max(WINDOW_FLOOR, WINDOW_FACTOR * expected_swing)


def fit_cubic(voltage, current, window):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.ndim != 1:
        raise measure.MeasureError("sweep voltage and current differ in shape")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise measure.MeasureError("sweep holds a value that is not a number")
    inside = np.abs(voltage) <= window * (1 + 1e-9)
    points = int(np.count_nonzero(inside))
    if points < MINIMUM_POINTS:
        raise measure.MeasureError(f"{points} sweep points within +-{window:.3g} V, where {MINIMUM_POINTS} are needed")
    if voltage[inside].max() < 0.9 * window or voltage[inside].min() > -0.9 * window:
        raise measure.MeasureError(f"the sweep does not cover +-{window:.3g} V")

    basis = np.column_stack([voltage[inside], voltage[inside] ** 3])
    (k1, k3), *_ = np.linalg.lstsq(basis, current[inside], rcond=None)
    residual = float(np.sqrt(np.mean((basis @ [k1, k3] - current[inside]) ** 2)))
    return CubicFit(float(k1), float(k3), float(window), residual, points)


# SWEEP

def pair_deck(environment, tail_code, control=None):
    control = control or [
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vpair {-SWEEP_LIMIT:g} {SWEEP_LIMIT:g} {SWEEP_STEP:g}",
        "wrdata sweep.txt " + " ".join(SWEEP_VECTORS),
    ]
    return runner.bench_deck("pair bench of dual_osc", environment, TESTBENCH, {}, control, tail_code)


def read_sweep(path):
    record = measure.read_record(path, SWEEP_VECTORS, scale="v-sweep")
    return record["v-sweep"], record["i(vpair)"]


def run_sweep(environment, folder, tail_code):
    """Differential I-V of the pair, as the current the pair drives into TA against v(TA) - v(TB)."""
    folder = Path(folder)
    runner.simulate(pair_deck(environment, tail_code), folder, "pair", outputs={"sweep.txt": SWEEP_VECTORS})
    return read_sweep(folder / "sweep.txt")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m zarso.pair")
    parser.add_argument("--expected-swing", type=float, default=0.0, help="peak differential swing, V")
    options = parser.parse_args(arguments)
    try:
        folder, codes = runner.folder_and_codes(os.environ)
        voltage, current = run_sweep(os.environ, folder, codes["tail"])
        fit = fit_cubic(voltage, current, fit_window(options.expected_swing))
    except (runner.SimulationError, measure.MeasureError) as failure:
        print(f"pair: {failure}", file=sys.stderr)
        return 1
    print(fit.describe())
    return 0


if __name__ == "__main__":
    sys.exit(main())
