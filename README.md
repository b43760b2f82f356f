# ZARSO and dual_osc

ZARSO is a sizing and trim tool for dual-resonator LC oscillators. We prove it on `dual_osc`, a complementary cross-coupled LC oscillator on the SKY130 3.3 V devices. The block drives an inductive link with two FSK tones, 540 and 660 MHz, and holds whichever tone it was started on. Its tank is two parallel tanks in series, with the inductors off the block on the pins TA, TM and TB.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every netlist and layout from source and runs the sign-off |
| `make check` | builds what the tests need, runs pytest and runs `signoff run signoff/dual_osc.toml` whole |
| `make lef` | writes the block's LEF abstract, `build/lef/dual_osc.lef`, from the built layout with Magic |
| `make layout-check` | checks the guard ring around each core pair, its tie to its supply and the pair's gate centroids on the built GDS (`docs/dual_osc.md`) |
| `make wiring-check` | extracts the block and fails when TA and TB differ by more than 2% in wiring outside the tanks (`docs/dual_osc.md`) |

`.ci/run` installs what it uses, runs `make check` and prints `signoff/pending`. `make check` also builds the LEF, runs the layout and wiring checks and the tail DAC's DC check over its 16 codes (`make dac-check`), and checks that the generated bank schematic and symbol follow the sizes file (`make schematic-check`). The narrow targets `netlists`, `gds`, `lef` and `layout-check` serve fault builds. The targets `verdict` and `verdict-check` stop with an error until their parts are built. CI does not rebuild the trim table, but a test checks that it has one row with codes in range for every die.

These targets run outside CI.

| Target | What it does |
|---|---|
| `make trim` | `zarso trim`, which picks each die's tail and bank codes on the extracted block and rewrites `trim/dual_osc.csv`, `reports/trim.md` and trim's rows of `signoff/pending`, in about 22 minutes on 8 cores |
| `make sizes` | `zarso sizing`, which sizes the pairs, the tail DAC and the trim banks, rewrites `sizes/dual_osc.toml` and regenerates the bank schematic (`docs/sizing.md`) |
| `make tone-code` | both tones at every code of each bank on the extracted block at tt, and their check (`reports/tone-code.md`) |
| `make swing-study` | sets the predicted swing and start-up beside the state benches' transients (`docs/theory.md`) |
| `make tail-sweep` | the tail-current sweep with and without the tail_width_doubled patch (`reports/tail-sweep.md`) |
| `make margin-study` | sets the margins of the margin bench beside the victim's decay in a transient at tt (`docs/theory.md`) |
| `make time-step` | times both state benches on the extracted netlist and compares a 40 ps step with 20 ps |
| `make state-cost` | times one `state1` and one `state2` run on the extracted netlist and counts its devices (`docs/budget.md`) |
| `make saturation` | the DAC's output units against their saturation voltage at 3.0 V and full swing at every die with its trimmed codes (`reports/saturation.md`) |
| `make crossings` | the state and margin benches at the six crossing corners against the locked limits (`reports/crossings.md`) |
| `make views-tables` | measures the Verilog-A model's tables on the schematic at tt and rewrites `models/dual_osc_tables.va` |
| `make views-reference` | runs both states of both configurations with the block and with the model, one run at a time, and rewrites `reports/verilog-a.csv` and `reports/verilog-a.md` |
| `make hold-study` | state 2 at the ff die at 85 °C with one element changed at a time, and the mend attempts' existence margins (`docs/theory.md`) |

## Views

| View | File | Made by |
|---|---|---|
| symbol | `xschem/dual_osc.sym` | drawn |
| LEF abstract | `lef/dual_osc.lef` | `make lef`, committed |
| Verilog-A model | `models/dual_osc.va`, with its tables in `models/dual_osc_tables.va` and the wrapper `models/dual_osc_model.spice` | drawn, tables by `make views-tables`, compiled by `make views` into `build/osdi/dual_osc.osdi` |

The Verilog-A model stands in for the block in system benches and a state run with it cost 1/40 of one with the schematic in the run of `make views-reference` that wrote `reports/verilog-a.md`. A bench loads it with `pre_osdi build/osdi/dual_osc.osdi` in its control section and includes `models/dual_osc_model.spice` in place of the block's netlist, since the wrapper is a subcircuit `dual_osc` with the block's pins. The model leaves out noise, mismatch, the bias ramp after EN and temperature, and its tables hold one condition, tt at 27 °C and 3.3 V on the schematic netlist (`docs/dual_osc.md`). CI compiles it and runs both states of the product and loss configurations in `tests/cases/` against the committed transistor-level runs (`make views-check`).

## LEF abstract

The LEF gives each port of the block's netlist a pin, in the netlist's order, on the metal that carries its label in the layout. The rest of the metal is covered by obstructions, as Magic's `lef write -hide` draws them.

| Pins | USE | DIRECTION |
|---|---|---|
| VDD | POWER | INOUT |
| VSS | GROUND | INOUT |
| TA, TM, TB | ANALOG | INOUT |
| IBIAS | ANALOG | INPUT |
| EN, SHORT1, SHORT2, TAIL[3:0], CAP1[4:0], CAP2[4:0] | SIGNAL | INPUT |

The committed `lef/dual_osc.lef` must equal the built one byte for byte, which sign-off's `rebuilt` check compares, and sign-off's `lef` check judges it against the layout. Whenever the layout changes, we run `make lef` and commit `build/lef/dual_osc.lef` again as `lef/dual_osc.lef`.

Sign-off's size item compares the macro's SIZE with the layout but passed a copy whose VDD pin lay outside it, so `python3 -m zarso.lef lef/dual_osc.lef` checks that every pin rectangle lies inside SIZE, and pytest runs it on the committed LEF. The row `zarso:tool:lef_size` in `signoff/pending` holds the item open.

## Tools

The project needs these tools on the machine, as the chip image provides them.

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`.
- xschem, Magic, Netgen, KLayout, ngspice and OpenVAF, with the sky130A kit under `PDK_ROOT`.
- Python 3.11 with numpy, scipy, sympy, klayout and pytest, which `.ci/run` installs into `build/venv`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | schematics and symbols of the block and of its subcircuits `core_pair_n`, `core_pair_p`, `short_switch`, `tail_dac` and `cap_bank`, the state, pair, tank and DAC testbenches and the inductor's symbol, with an `xschemrc`. `cap_bank` is generated from the sizes file by `python3 -m zarso.schematic` |
| `models/` | the off-block inductor model of the benches and the block's Verilog-A model with its tables and wrapper |
| `sizes/` | `dual_osc.toml`, the sizes that `zarso sizing` writes and the schematic and layout follow |
| `trim/` | `dual_osc.csv`, the trim table that `make trim` writes and every bench reads by die |
| `layout/` | KLayout Python primitives and cells, the guard-ring and centroid check `check_guard_ring.py`, and `write_lef.tcl`, the Magic script that writes the LEF |
| `lef/` | `dual_osc.lef`, the block's LEF abstract that `make lef` writes |
| `signoff/` | sign-off configuration, the copy of the locked limits and the pending list |
| `docs/` | design notes, benches, theory, budget and the review table |
| `reports/` | short run reports with their decks |
| `tests/` | pytest tests, with their written inputs in `cases/` and the patches that plant faults in `faults/` |
| `zarso/` | the package: the derivation, the pair fit, the tank resistances, the margins, the envelope predictor, trim's qualifier, sizing, the benches and their measures, the studies and the wiring and LEF pin checks |

## Status

The block has the cross-coupled pairs, a 4-bit tail DAC mirrored from IBIAS and gated by EN, the two shorting switches and a fixed MIM array and a 5-bit trim bank on each tank. `zarso sizing` chose the pair and DAC sizes with trim's own qualifier over the five dies of the corners and crossings, and the banks so that every die reaches both tones. The state and margin benches measure the extracted block in sign-off at every corner, as `docs/benches.md` describes. The benches read each die's codes from `trim/dual_osc.csv`, which `zarso trim` writes for those five dies and for ss and ff with typical R and C. The layout has its own check of the pairs' guard rings and centroids, planted with the fault `missing_guard_ring`, and a LEF abstract that sign-off compares with the built one. The Verilog-A model holds both states of the product configuration as the schematic netlist does, within 0.40% in tone and 5.6% in swing, and CI compares it with the block's committed runs, planted with the fault `model_without_pair_capacitance`. Its swing misses by 34% in the loss configuration, and no loss configuration yet shows state 2 lost after release (`docs/dual_osc.md`). `signoff/pending` lists every open item.

The fault `tail_width_doubled` cannot be caught. Its tail-current sweep holds state 2 at every code and corner with the output units doubled (`reports/tail-sweep.md`), so `spec:hold2` does not fail under it. The entry stays as written, the fault is listed in `signoff/pending`, and it blocks the release.
