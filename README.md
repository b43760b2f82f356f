# ZARSO and dual_osc

ZARSO is a sizing and trim tool for dual-resonator LC oscillators. We prove it on `dual_osc`, a complementary cross-coupled LC oscillator on the SKY130 3.3 V devices. The block drives an inductive link with two FSK tones, 540 and 660 MHz, and holds whichever tone it was started on. Its tank is two parallel tanks in series, with the inductors off the block on the pins TA, TM and TB.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every netlist and layout from source and runs the sign-off |
| `make check` | builds what the tests need, runs pytest and runs `signoff run signoff/dual_osc.toml` whole |

`.ci/run` installs what it uses, runs `make check` and prints `signoff/pending`. The narrow targets `netlists` and `gds` serve fault builds. The targets `lef`, `trim`, `verdict`, `verdict-check` and `layout-check` stop with an error until their parts are built. `make time-step` times both state benches on the extracted netlist and compares a 40 ps step with 20 ps. `make margin-study` sets the margins of the margin bench beside the victim's decay in a transient at tt (`docs/theory.md`).

## Tools

The project needs these tools on the machine, as the chip image provides them.

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`.
- xschem, Magic, Netgen, KLayout and ngspice, with the sky130A kit under `PDK_ROOT`.
- Python 3.11 with numpy, scipy, sympy, klayout and pytest, which `.ci/run` installs into `build/venv`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | schematics and symbols of the block and of its subcircuits `core_pair_n`, `core_pair_p`, `short_switch` and `tail_dac`, the state, pair, tank and DAC testbenches and the inductor's symbol, with an `xschemrc` |
| `models/` | the off-block inductor model of the benches |
| `trim/` | the fixed codes that the benches use until trim exists |
| `layout/` | KLayout Python primitives and cells |
| `signoff/` | sign-off configuration, the copy of the locked limits and the pending list |
| `docs/` | design notes, benches, theory, budget and the review table |
| `reports/` | short run reports with their decks |
| `tests/` | pytest tests, with their written inputs in `cases/` |
| `zarso/` | the package: the derivation, the pair fit, the tank resistances, the margins, the benches and their measures |

## Status

The first version of the block has the cross-coupled pairs, a fixed tail mirror gated by EN, the two shorting switches and fixed MIM tank capacitors. The state benches `state1` and `state2` measure it in sign-off at every corner and in 40 mismatch samples, as `docs/benches.md` describes. ZARSO's analysis core is built. It re-derives the paper's conditions, fits the pair, reads the tanks' resistances and gives the eq. 9 margins, which the bench `margin` prints in sign-off at every corner. The tail DAC, the trim banks, sizing and trim are not built yet, so the tones are untrimmed and state 1's margin misses its row at ss_hot. `signoff/pending` lists every open item.
