import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zarso import bench, margin, measure, pair, runner

NETLIST = runner.ROOT / "build" / "extracted" / "dual_osc.spice"
FOLDER = runner.ROOT / "build" / "growth"

# The predicted margin and the transient's net conductance must agree in sign and within a factor of 1.5.
AGREEMENT_FACTOR = 1.5

# Windows are 12 periods of the victim tone, so that the aggressor lies at least 2.1 Hann bins away,
# past the main lobe. At 8 periods it lies inside it, and the log readings on the state benches
# scatter by 0.1 neper.
PERIODS = 12
STEP_FRACTION = 1 / 8
MINIMUM_WINDOWS = 6
MINIMUM_QUIET_WINDOWS = 8

# A window is kept when the victim reads over 4 times the floor and under 5% of the aggressor.
FLOOR_MARGIN = 4.0
CEILING = 0.05

# The floor is read over the last 100 ns before release, while the victim tank is still shorted.
# Fit windows start 1 ns after the kick, which ends 10.1 ns after release.
KICK_MV = 20.0
QUIET = 100e-9
FIT_FROM = 11e-9
FIT_TO = 200e-9


@dataclass
class Rate:
    sigma: float
    error: float
    residual: float
    first_centre: float
    last_centre: float
    windows: int
    length: float
    floor: float


# WINDOWS

def window_starts(start, stop, length, step):
    count = math.floor((stop - start - length) / step + 1e-9) + 1
    return start + step * np.arange(max(count, 0))


def components(time, differential, tones, state, start, stop, periods, step_fraction):
    """Start of each window between start and stop, its length and both tones' components in it."""
    length = periods / tones[1 - state]
    starts = window_starts(start, stop, length, step_fraction * length)
    found = [measure.tone_components(time, differential, window, length, tuple(tones)) for window in starts]
    return starts, length, np.array(found, dtype=float).reshape(-1, 2)


# RATE

def victim_rate(time, differential, tones, state, start, stop, quiet, periods=PERIODS, step_fraction=STEP_FRACTION,
                margin=FLOOR_MARGIN, ceiling=CEILING, minimum=MINIMUM_WINDOWS, minimum_quiet=MINIMUM_QUIET_WINDOWS):
    """Exponential rate of the victim tone's component between start and stop, tones[state] being the held tone.

    The floor is the largest victim component read in quiet, a (start, stop) span in which the victim
    tank holds no tone of its own, such as the shorted tank before release.
    """
    if minimum < 3:
        raise ValueError("a rate and its error need at least three windows")
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if time.ndim != 1 or time.shape != differential.shape:
        raise measure.MeasureError("time and differential are not one record")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(differential))):
        raise measure.MeasureError("a sample is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not rise at every sample")
    measure.span(time, *quiet)
    measure.span(time, start, stop)
    victim = 1 - state

    # Floor
    _, length, quiet_components = components(time, differential, tones, state, *quiet, periods, step_fraction)
    if len(quiet_components) < minimum_quiet:
        raise measure.MeasureError(f"{len(quiet_components)} windows of {length:.4g} s fit in the quiet span "
                                   f"{quiet[0]:g} to {quiet[1]:g} s, where {minimum_quiet} are needed")
    floor = float(np.max(quiet_components[:, victim]))

    # Windows well above the floor
    starts, length, found = components(time, differential, tones, state, start, stop, periods, step_fraction)
    if not np.all(np.isfinite(found)):
        raise measure.MeasureError("a tone component is not a finite number")
    readings = found[:, victim]
    kept = (readings > margin * floor) & (readings < ceiling * found[:, state])
    if np.count_nonzero(kept) < minimum:
        raise measure.MeasureError(
            f"{np.count_nonzero(kept)} of {len(starts)} windows between {start:g} and {stop:g} s read the victim "
            f"over {margin:g} times the floor of {floor:.3g} V and under {ceiling:g} of the aggressor, "
            f"where {minimum} are needed")

    # Log-linear fit
    centres = starts[kept] + length / 2
    offsets = centres - centres.mean()
    logarithms = np.log(readings[kept])
    sigma = float(offsets @ logarithms / (offsets @ offsets))
    residuals = logarithms - logarithms.mean() - sigma * offsets

    # The windows overlap, so this error understates the scatter of independent readings.
    error = math.sqrt(float(residuals @ residuals) / (len(centres) - 2) / float(offsets @ offsets))
    return Rate(sigma=sigma, error=error, residual=float(np.sqrt(np.mean(residuals ** 2))),
                first_centre=float(centres[0]), last_centre=float(centres[-1]), windows=len(centres),
                length=length, floor=floor)


# STUDY

def run(state, kick_mv, netlist):
    folder = FOLDER / f"state{state}" / f"kick_{kick_mv:g}mv"
    folder.mkdir(parents=True, exist_ok=True)
    environment = runner.tt_environment(folder, netlist)
    _, codes = runner.folder_and_codes(environment)
    deck = bench.state_deck(state, environment, codes["tail"], kick_mv=kick_mv, cap_codes=runner.bank_codes(codes))
    record_path = runner.simulate(deck, folder, f"state{state}", outputs={"record.txt": bench.RECORD_VECTORS})
    record = measure.read_record(record_path, bench.RECORD_VECTORS)
    differential = record["v(ta)"] - record["v(tb)"]
    release = bench.RELEASE
    rate = victim_rate(record["time"], differential, runner.TONES, state - 1, release + FIT_FROM, release + FIT_TO,
                       (release - QUIET, release))
    stop = release + bench.WINDOW
    return rate, measure.peak(record["time"], differential, stop - bench.SETTLED, stop)


def net_conductance(sigma, tone, inductance):
    """Net conductance that damps the victim, -2 C sigma, with C the capacitance that tunes its inductor to the tone."""
    capacitance = 1 / ((2 * math.pi * tone) ** 2 * inductance)
    return -2 * capacitance * sigma


def agreement(predicted, measured, factor=AGREEMENT_FACTOR):
    """True when the two conductances have one sign and lie within factor of each other."""
    values = (predicted, measured)
    if not all(math.isfinite(value) for value in values):
        raise measure.MeasureError(f"a conductance is not a finite number: {predicted}, {measured}")
    if predicted == 0 or measured == 0 or (predicted > 0) != (measured > 0):
        return False
    return max(abs(value) for value in values) <= factor * min(abs(value) for value in values)


def compare(netlist):
    """Eq. 9 margins of the margin bench beside the net conductance of each state's victim in a transient, at tt."""
    folder = FOLDER / "margin"
    folder.mkdir(parents=True, exist_ok=True)
    figures = bench.run_margin(runner.tt_environment(folder, netlist))
    voltage, current = pair.read_sweep(folder / "sweep.txt")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda state: run(state, KICK_MV, netlist), (1, 2)))
    rows = []
    for state, (rate, swing) in zip((1, 2), runs):
        predicted = figures[f"margin{state}_ms"] * 1e-3
        victim_resistance = figures["r2_w2_ohm"] if state == 1 else figures["r1_w1_ohm"]
        averaged = 1 / victim_resistance - margin.averaged_slope(voltage, current, swing)
        measured = net_conductance(rate.sigma, runner.TONES[2 - state], runner.model_inductance())
        rows.append((state, predicted, swing, averaged, rate.sigma, measured, agreement(predicted, measured)))
    return rows


def print_rate(rate, kick_mv):
    figures = {
        "kick_mv": kick_mv,
        "sigma_per_s": rate.sigma,
        "sigma_error_per_s": rate.error,
        "residual_neper": rate.residual,
        "first_centre_ns": (rate.first_centre - bench.RELEASE) * 1e9,
        "last_centre_ns": (rate.last_centre - bench.RELEASE) * 1e9,
        "window_ns": rate.length * 1e9,
        "windows": rate.windows,
        "floor_mv": rate.floor * 1e3,
    }
    print("\n".join(bench.figure_lines(figures)))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m zarso.growth")
    parser.add_argument("study", choices=["1", "2", "compare"], help="a state's rate, or both beside the margins")
    parser.add_argument("--kick-mv", type=float, default=KICK_MV)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    options = parser.parse_args(arguments)
    if not options.netlist.is_file():
        print(f"{options.netlist}: no netlist, run signoff extract signoff/dual_osc.toml", file=sys.stderr)
        return 1
    try:
        if options.study == "compare":
            rows = compare(options.netlist.resolve())
        else:
            rate, _ = run(int(options.study), options.kick_mv, options.netlist.resolve())
    except (runner.SimulationError, measure.MeasureError) as failure:
        print(f"{options.study}: {failure}", file=sys.stderr)
        return 1
    if options.study != "compare":
        print_rate(rate, options.kick_mv)
        return 0
    print("| State | Eq. 9 margin, mS | Transient swing, V | Margin averaged at that swing, mS "
          "| Victim rate, 1/s | Net conductance, mS | Agree |")
    print("|---|---|---|---|---|---|---|")
    for state, predicted, swing, averaged, sigma, measured, agree in rows:
        print(f"| {state} | {predicted * 1e3:.3f} | {swing:.3f} | {averaged * 1e3:.3f} | {sigma:.4g} "
              f"| {measured * 1e3:.3f} | {'yes' if agree else 'no'} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
