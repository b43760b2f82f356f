import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zarso import measure, runner

TESTBENCH = runner.ROOT / "build" / "netlist" / "tb_tank.spice"
NODES = ("v(ta)", "v(tb)", "v(a1)", "v(m1)", "v(m2)", "v(b2)", "v(a3)", "v(b3)", "v(a4)", "v(b4)")

SWEEP_START = 400e6
SWEEP_STOP = 850e6
SWEEP_POINTS = 901

# A zero-phase point of the series network counts for a state only within 3% of the tank's own resonance.
EXISTENCE_SPAN = 0.03


@dataclass(frozen=True)
class Network:
    """Impedances of the series network and of each tank with the other one shorted, for 1 A of probe current.

    started1 and started2 are the loads across TA and TB with the other tank shorted, as the pair sees them
    before release.
    """
    frequency: np.ndarray
    series: np.ndarray
    tank1: np.ndarray
    tank2: np.ndarray
    started1: np.ndarray | None = None
    started2: np.ndarray | None = None

    def tank(self, number):
        return (self.tank1, self.tank2)[number - 1]

    def started(self, number):
        load = (self.started1, self.started2)[number - 1]
        if load is None:
            raise measure.MeasureError(f"the network has no load across TA and TB for state {number} before release")
        return load

    def resonance(self, number):
        """The tank's own resonance, where its reactance falls through zero, which must happen once in the sweep."""
        crossings = falling_zeros(self.frequency, self.tank(number).imag)
        if not crossings:
            raise measure.MeasureError(f"tank {number} has no resonance between "
                                       f"{self.frequency[0] / 1e6:.0f} and {self.frequency[-1] / 1e6:.0f} MHz")
        if len(crossings) > 1:
            raise measure.MeasureError(f"tank {number} has {len(crossings)} resonances in the sweep, where one is expected")
        return crossings[0]

    def started_resonance(self, number):
        """Resonance of the load before release, the falling zero closest to the tank's own."""
        tone = self.resonance(number)
        crossings = falling_zeros(self.frequency, self.started(number).imag)
        if not crossings:
            raise measure.MeasureError(f"the load of state {number} before release has no resonance in the sweep")
        return min(crossings, key=lambda frequency: abs(frequency - tone))

    def resistance(self, number, frequency):
        """Parallel resistance of the tank at a frequency, from the real part of its admittance."""
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise measure.MeasureError(f"{frequency / 1e6:.1f} MHz is outside the sweep")
        admittance = 1 / self.tank(number)
        conductance = np.interp(frequency, self.frequency, admittance.real)
        if conductance <= 0:
            raise measure.MeasureError(f"tank {number} has no loss at {frequency / 1e6:.1f} MHz")
        return 1 / conductance

    def zero_phase(self, number):
        """Zero-phase point of the series network near tank number's resonance, or None where the state cannot exist."""
        tone = self.resonance(number)
        crossings = [frequency for frequency in falling_zeros(self.frequency, self.series.imag)
                     if abs(frequency - tone) <= EXISTENCE_SPAN * tone]
        return min(crossings, key=lambda frequency: abs(frequency - tone)) if crossings else None

    def series_conductance(self, frequency):
        return float(np.interp(frequency, self.frequency, (1 / self.series).real))


def falling_zeros(frequency, reactance):
    """Frequencies where the reactance falls through zero, as a parallel resonance does, by linear interpolation."""
    falling = np.nonzero((reactance[:-1] > 0) & (reactance[1:] <= 0))[0]
    return [float(frequency[i] + (frequency[i + 1] - frequency[i]) * reactance[i] / (reactance[i] - reactance[i + 1]))
            for i in falling]


# RECORD

def read_network(path):
    """Read wrdata output of the complex node voltages, where each complex vector fills two columns."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no AC record")
    with path.open() as handle:
        header = [word.lower() for word in handle.readline().split()]
    expected = ["frequency"] + [name for node in NODES for name in (node, node)]
    if header != expected:
        raise measure.MeasureError(f"{path}: header {' '.join(header) or 'empty'}, where {' '.join(expected)} is expected")
    table = measure.load_table(path, header, minimum_rows=3)
    frequency = table[:, 0]
    voltage = [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(len(NODES))]
    return Network(frequency, voltage[0] - voltage[1], voltage[2] - voltage[3], voltage[4] - voltage[5],
                   voltage[6] - voltage[7], voltage[8] - voltage[9])


# SIMULATION

def tank_deck(environment, losses=(1.0, 1.0), cap_codes=(0, 0), tail_code=None):
    """AC deck of the tank bench, with x1's pair on at tail_code when one is given."""
    control = [
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}",
        "wrdata network.txt " + " ".join(NODES),
    ]
    parameters = {"loss1": losses[0], "loss2": losses[1], "enable": 0 if tail_code is None else 1, "tanks_enable": 0}
    return runner.bench_deck("tank bench of dual_osc", environment, TESTBENCH, parameters, control, tail_code or 0,
                             cap_codes=cap_codes)


def run_network(environment, folder, losses=(1.0, 1.0), cap_codes=(0, 0), tail_code=None):
    folder = Path(folder)
    deck = tank_deck(environment, losses, cap_codes, tail_code)
    runner.simulate(deck, folder, "tank", outputs={"network.txt": NODES})
    return read_network(folder / "network.txt")


def code_deck(environment, pairs, tail_code=None):
    """One ngspice process that reads the networks at each pair of bank codes.

    EN is low in every instance, or high in every instance at tail_code when one is given, so that each tank is
    read at the bias of a running block.
    """
    if not pairs:
        raise runner.SimulationError("no bank codes to read the networks at")
    control = ["set wr_singlescale", "set wr_vecnames"]
    for index, pair in enumerate(pairs):
        control += [*(f"alterparam {name}={value}" for name, value in runner.cap_parameters(pair).items()),
                    "reset",
                    f"ac lin {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}",
                    f"wrdata network_{index}.txt " + " ".join(NODES)]
    running = 0 if tail_code is None else 1
    parameters = {"loss1": 1.0, "loss2": 1.0, "enable": running, "tanks_enable": running}
    return runner.bench_deck("tank bench of dual_osc at bank codes", environment, TESTBENCH, parameters, control,
                             tail_code or 0, cap_codes=pairs[0])


def run_code_networks(environment, folder, pairs, tail_code=None):
    folder = Path(folder)
    outputs = {f"network_{index}.txt": NODES for index in range(len(pairs))}
    runner.simulate(code_deck(environment, pairs, tail_code), folder, "codes", outputs=outputs)
    return [read_network(folder / f"network_{index}.txt") for index in range(len(pairs))]


# RESISTANCES AT EVERY BANK CODE

@dataclass(frozen=True)
class CodeResistances:
    bank: int
    code: int
    tank1: tuple
    tank2: tuple


def resistance_rows(environment, folder, fixed):
    """R1 and R2 at both tones at every code of each bank, with the other bank at its fixed code."""
    bits = runner.bank_bits()
    pairs = [(code, fixed[1]) for code in range(2 ** bits[0])] + [(fixed[0], code) for code in range(2 ** bits[1])]
    networks = run_code_networks(environment, folder, pairs)
    rows = []
    for index, (pair, network) in enumerate(zip(pairs, networks)):
        bank = 1 if index < 2 ** bits[0] else 2
        rows.append(CodeResistances(bank, pair[bank - 1],
                                    tuple(network.resistance(1, tone) for tone in runner.TONES),
                                    tuple(network.resistance(2, tone) for tone in runner.TONES)))
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m zarso.tank")
    parser.add_argument("--loss", type=float, nargs=2, default=(1.0, 1.0), metavar=("LOSS1", "LOSS2"))
    parser.add_argument("--caps", type=int, nargs=2, default=(0, 0), metavar=("CAP1", "CAP2"))
    parser.add_argument("--every-code", action="store_true",
                        help="print R1 and R2 at both tones at every code of each bank, the other at --caps")
    options = parser.parse_args(arguments)
    folder = os.environ.get("SIGNOFF_DIR") or Path.cwd()
    try:
        if options.every_code:
            print("bank code R1_540 R1_660 R2_540 R2_660 (ohm)")
            for row in resistance_rows(os.environ, folder, tuple(options.caps)):
                print(f"{row.bank} {row.code} " + " ".join(f"{value:.1f}" for value in row.tank1 + row.tank2))
            return 0
        network = run_network(os.environ, folder, tuple(options.loss), tuple(options.caps))
        for number in (1, 2):
            resistances = ", ".join(f"{network.resistance(number, tone):.1f} ohm at {tone / 1e6:.0f} MHz"
                                    for tone in runner.TONES)
            exists = network.zero_phase(number)
            where = f"zero phase at {exists / 1e6:.2f} MHz" if exists else "no zero-phase point within 3%"
            print(f"tank {number}: {resistances}, {where}")
    except (runner.SimulationError, measure.MeasureError) as failure:
        print(f"tank: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
