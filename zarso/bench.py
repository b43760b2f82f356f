import argparse
import os
import sys

from zarso import margin, measure, pair, runner, tank

TESTBENCH = runner.ROOT / "build" / "netlist" / "tb_state.spice"

RELEASE = 1.0e-6
WINDOW = 2.2e-6
SETTLED = 200e-9
MAX_STEP = 40e-12
INITIAL_DIFFERENTIAL = 50e-6
KICK_MV = 1.0

# A settled swing under 10 mV is a block that never started, since the seed and the kick are 1 mV at most.
STARTED_SWING = 0.01

RECORD_VECTORS = ("v(ta)", "v(tb)", "i(vsupply)")


class BenchError(runner.SimulationError):
    pass


# DECK

def state_deck(state, environment, tail_code, max_step=MAX_STEP, losses=(1.0, 1.0), kick_mv=KICK_MV, cap_codes=(0, 0),
               vectors=RECORD_VECTORS, saves=()):
    """The state bench's deck. saves names device quantities such as @m.x1.x2.m[vdsat] to keep beside the nodes."""
    active = state - 1
    victim = 1 - active
    half = INITIAL_DIFFERENTIAL / 2
    seeds = ({"TA": half, "TM": -half, "TB": -half}, {"TA": half, "TM": half, "TB": -half})[active]
    parameters = {
        "release": RELEASE,
        "short1": 1 if victim == 0 else 0,
        "short2": 1 if victim == 1 else 0,
        "kick1": 1 if victim == 0 else 0,
        "kick2": 1 if victim == 1 else 0,
        "kick_mv": kick_mv,
        "victim_tone": runner.TONES[victim],
        "seed_cm": 0,
        "loss1": losses[0],
        "loss2": losses[1],
    }
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* The seed rides on the operating point with EN low.",
        "op",
        "let common = v(TM)",
        "alterparam seed_cm = $&common",
        "reset",
        *(["save all " + " ".join(saves)] if saves else []),
        f"tran {max_step:.6g} {RELEASE + WINDOW:.6g} 0 {max_step:.6g}",
        "wrdata record.txt " + " ".join(vectors),
    ]
    initial = [".ic " + " ".join(f"v({node})={{seed_cm{value:+.6g}}}" for node, value in seeds.items())]
    return runner.bench_deck(f"state {state} bench of dual_osc", environment, TESTBENCH, parameters, control,
                             tail_code, initial, cap_codes=cap_codes)


# FIGURES

def state_figures(record_path, state):
    active = state - 1
    victim = 1 - active
    record = measure.read_record(record_path, RECORD_VECTORS)
    time = record["time"]
    differential = record["v(ta)"] - record["v(tb)"]
    stop = RELEASE + WINDOW
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{record_path}: the record ends at {time[-1]:g} s, before {stop:g} s")
    settled_from = stop - SETTLED
    figures = {"supply_ma": -measure.average(time, record["i(vsupply)"], settled_from, stop) * 1e3}
    swing = measure.peak(time, differential, settled_from, stop)
    if swing < STARTED_SWING:
        figures.update(swing_v=0.0, hold_us=0.0)
        return figures
    held, components = measure.hold(time, differential, RELEASE, WINDOW, runner.TONES, active)
    figures.update(
        startup_us=measure.first_reach(time, differential, 0.9 * swing) * 1e6,
        hold_us=held * 1e6,
        freq_mhz=measure.frequency(time, differential, settled_from, stop) / 1e6,
        swing_v=swing,
        victim_mv=components[victim] * 1e3,
    )
    return figures


def run_state(state, environment, max_step=MAX_STEP):
    folder, codes = runner.folder_and_codes(environment)
    deck = state_deck(state, environment, codes["tail"], max_step, cap_codes=runner.bank_codes(codes))
    record = runner.simulate(deck, folder, f"state{state}", outputs={"record.txt": RECORD_VECTORS})
    return state_figures(record, state)


def run_margin(environment):
    folder, codes = runner.folder_and_codes(environment)
    voltage, current = pair.run_sweep(environment, folder, codes["tail"])
    network = tank.run_network(environment, folder, cap_codes=runner.bank_codes(codes))
    resistances = margin.Resistances.from_network(network)
    predictions = [margin.predict_state(state, voltage, current, network, resistances) for state in (1, 2)]

    figures = {}
    for prediction in predictions:
        state = prediction.state
        if prediction.margin is None:
            raise BenchError(f"state {state} {prediction.verdict}: {prediction.reason}")
        suffix = "" if state == 1 else "_state2"
        figures[f"margin{state}_ms"] = prediction.margin * 1e3
        figures[f"k1{suffix}_ms"] = prediction.fit.k1 * 1e3
        figures[f"k3{suffix}"] = prediction.fit.k3 * 1e3
        figures[f"window{state}_v"] = prediction.fit.window
        figures[f"residual{state}_ua"] = prediction.fit.residual * 1e6
        figures[f"amplitude{state}_v"] = prediction.amplitude
        figures[f"zero{state}_mhz"] = prediction.zero_phase / 1e6
    figures["k1_start_ms"] = pair.fit_cubic(voltage, current, pair.WINDOW_FLOOR).k1 * 1e3
    figures.update({f"{name}_ohm": value for name, value in vars(resistances).items()})
    return figures


def figure_lines(figures):
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m zarso.bench")
    parser.add_argument("bench", choices=["state1", "state2", "margin"])
    parser.add_argument("--max-step", type=runner.spice_number, default=MAX_STEP)
    options = parser.parse_args(arguments)
    try:
        if options.bench == "margin":
            figures = run_margin(os.environ)
        else:
            figures = run_state(int(options.bench[-1]), os.environ, options.max_step)
    except (runner.SimulationError, measure.MeasureError) as failure:
        print(f"{options.bench}: {failure}", file=sys.stderr)
        return 1
    print("\n".join(figure_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
