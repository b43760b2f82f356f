# State benches

## Bench

The state benches run `dual_osc` in the testbench `xschem/tb_state.sch`, with two off-block inductors from `models/inductor.spice`, the IBIAS reference from the supply, the EN and SHORT sources and a kick source across each tank. The bench `state1` starts the 540 MHz state and `state2` the 660 MHz state. Sign-off runs each as `python3 -m zarso.bench NAME`, once for every corner and mismatch sample, on the extracted netlist.

A run goes as follows.

- The operating point is solved with EN low. The active tank's two nodes are then set 50 µV apart on it, and the other tank's nodes are set equal.
- EN rises at 0 with the other tank shorted, and the active tank builds up.
- The shorting switch opens at 1.0 µs. After 10 ns a current pulse leaves about 1 mV on the victim tank.
- Opening the switch itself leaves 30 to 45 mV on the victim by 20 ns after release at tt, in the runs of `python3 -m zarso.growth` with kicks of 0, 20 and 60 mV. The kick therefore matters only where the release leaves less.
- The run ends 2.2 µs after release, at 3.2 µs, with a 40 ps maximum step.

The bench looks up the die's codes in `trim/fixed_codes.csv` by process, R and C corner and the two scale parameters, and stops when the die has no row or more than one, or when the row has no tail code. The file holds the tail and bank codes that `zarso sizing` found for each corner die, and `tests/test_bench.py` fails when they differ from `sizes/dual_osc.toml`. The bench drives TAIL[3:0], CAP1[4:0] and CAP2[4:0] with those codes. Trim will take its place.

## Figures

| Figure | Meaning |
|---|---|
| `hold_us` | time from release until the other tone's component exceeds the held one, at most 2.2 µs |
| `freq_mhz` | tone of v(TA) − v(TB) over the last 200 ns, from its rising crossings |
| `swing_v` | peak of \|v(TA) − v(TB)\| over the last 200 ns |
| `supply_ma` | mean current from the supply over the last 200 ns, IBIAS included |
| `startup_us` | time from EN until \|v(TA) − v(TB)\| first reaches 90% of `swing_v`, searched over the whole run |
| `victim_mv` | the victim tone's component in the last window, not judged |

Hold is judged by tone. The window of 20 periods of the state's tone is stepped from release to the end of the run, and in each window the bench reads both tones' components, each as the largest Hann-weighted DFT amplitude within 8% of the nominal tone. The weaker tone is read after the stronger one has been fitted and removed, because a Hann window this short leaks about −32 dB of the held tone into the other band. The starting tone is the stronger one in the first window. If it is not the bench's own tone, the hold is 0. The loss time is interpolated in the logarithm of the tone ratio between the last held window and the first lost one.

A block whose settled swing is under 10 mV never started. The bench then prints a swing of 0 and a hold of 0 and no tone or start-up, so that those rows fail. Any ngspice error, a missing record, an unparsed line or a record that ends early stops the bench with a non-zero exit, naming the deck and log.

## Results

These figures come from sign-off's spec checks on this version (`signoff run signoff/dual_osc.toml --only spec`), on the extracted netlist, with the corner dies' codes of `trim/fixed_codes.csv`. The codes are given as tail, CAP1 and CAP2.

| Corner | Codes | State | Hold, µs | Tone, MHz | Swing, V | Supply, mA | Start-up, µs |
|---|---|---|---|---|---|---|---|
| tt | 5, 11, 10 | 1 | 2.2 | 539.71 | 2.294 | 1.597 | 0.056 |
| tt | 5, 11, 10 | 2 | 2.2 | 662.84 | 1.636 | 1.617 | 0.052 |
| ss_hot | 6, 2, 2 | 1 | 2.2 | 539.35 | 1.966 | 1.498 | 0.072 |
| ss_hot | 6, 2, 2 | 2 | 2.2 | 651.06 | 1.313 | 1.504 | 0.080 |
| ff_cold | 4, 22, 21 | 1 | 2.2 | 538.91 | 2.694 | 1.654 | 0.052 |
| ff_cold | 4, 22, 21 | 2 | 2.2 | 670.10 | 1.894 | 1.685 | 0.037 |

Both states held for the whole window in all 40 mismatch samples at tt. The swing of those samples spread from 2.241 to 2.338 V in state 1 and from 1.600 to 1.667 V in state 2. Every row is met.

The victim's component at the window's end is 0.002 to 0.17 mV and does not grow.

## Margin bench

The bench `margin` predicts each state's hold from the paper's eq. 9, in the derived forms of `docs/theory.md`. Sign-off runs it as `python3 -m zarso.bench margin` at each corner on the extracted netlist. It makes two ngspice runs, each one process.

- The pair bench `xschem/tb_pair.sch` holds EN high, the die's tail code and both switches open, and drives v(TA) − v(TB) from VPAIR with the inductors removed. Two 1 GΩ resistors hold TM at the common mode, as the inductors would. A DC sweep from −5 to 5 V in 10 mV steps gives the current that the pair drives into TA.
- The tank bench `xschem/tb_tank.sch` holds EN low, so the pair is off, and has five copies of the block with the bench's inductors. The first gives the series network between TA and TB. The second gives tank 1 with tank 2 shorted by a 0 V bench source, and the third tank 2 with tank 1 shorted the same way, with the block's switches open as in a held state. The fourth and fifth close the block's own switch across the other tank and are probed across TA and TB, which is the load the pair sees before release. A 1 A AC current probe drives each, from 400 to 850 MHz in 0.5 MHz steps.

From these runs the bench takes the following, in this order.

1. Each tank's parallel resistance at 540 and 660 MHz is the inverse of the real part of its admittance.
2. A state exists when the series network's reactance falls through zero within 3% of the tank's own resonance. The tank's own resonance is read with the other tank shorted.
3. A state starts when k1 of a fit over ±0.3 V is above the series network's conductance at that zero-phase point.
4. k1 and k3 are fitted by least squares over ±1.2 times the limit-cycle amplitude of eq. 10, and never less than ±0.3 V. The amplitude comes from the same fit, so the fit is repeated until the window moves less than 1%, at most 12 times. Each state has its own fit, since the victim's gain depends on the aggressor's swing.
5. The margins are `margin_state1` and `margin_state2` of `zarso/margin.py`.

A state that cannot exist or start has no margin, and the bench then stops with a non-zero exit that names the state and the reason. So does any ngspice error, a missing record, an unparsed line or a fit window that does not settle.

| Figure | Meaning |
|---|---|
| `margin1_ms`, `margin2_ms` | eq. 9 margin of the victim against state 1 and state 2 |
| `k1_ms`, `k3` | state 1's fit, k3 in mA/V³ |
| `k1_state2_ms`, `k3_state2` | state 2's fit |
| `window1_v`, `window2_v`, `residual1_ua`, `residual2_ua` | half-width of each state's fit window and the rms residual of its fit |
| `k1_start_ms` | k1 of the ±0.3 V fit, used for the start check |
| `amplitude1_v`, `amplitude2_v` | limit-cycle amplitude of eq. 10, peak differential |
| `zero1_mhz`, `zero2_mhz` | zero-phase point of the series network with the pair off |
| `r1_w1_ohm`, `r1_w2_ohm`, `r2_w1_ohm`, `r2_w2_ohm` | parallel resistance of tank 1 and tank 2 at 540 and 660 MHz |

With the pair off the tanks lack the pair's capacitance, so the zero-phase points lie 0.85 to 2.9% above the held tones of the state benches. The resistances are read at the nominal tones, where a trimmed die runs.

### Results

These figures come from the same spec checks, with the same codes. The resistances are in ohms.

| Corner | margin1, mS | margin2, mS | k1, mS | k3, mA/V³ | k1 state 2, mS | R1 at 540 | R1 at 660 | R2 at 540 | R2 at 660 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.303 | 1.018 | 1.724 | −0.240 | 1.408 | 928.0 | 1292.8 | 950.5 | 1362.2 |
| ss_hot | 0.212 | 1.043 | 1.815 | −0.349 | 1.475 | 824.8 | 1197.8 | 830.9 | 1216.4 |
| ff_cold | 0.321 | 1.049 | 1.465 | −0.129 | 1.374 | 1148.1 | 1551.5 | 1191.1 | 1672.2 |

The small-signal k1 of the ±0.3 V fit is 2.98, 2.43 and 3.75 mS at the three corners, and every state exists and starts. With the other tank shorted by a bench source, each tank's loss is its inductor's and its bank's, so the two tanks no longer read the same resistance at the same tone.

Both margins are met at every corner. Sizing set each die's code where margin1 reaches 0.2 mS at 85 °C and 3.0 V on the schematic (`docs/sizing.md`), and the extracted block at ss_hot reads 0.212 mS. `docs/theory.md` sets the margins at tt beside the victim's decay in a transient.

## Tail DAC check

`make dac-check` runs `python3 -m zarso.dac`. It holds the DAC's output at 0.6 V at tt on the schematic netlist, steps the 16 codes in one ngspice process, and prints each code's current. The check fails unless the current rises at every code and every step lies within 0.5 LSB of one LSB, where the LSB is the mean step. `make check` runs it, and `reports/tail-dac.md` gives the table.

## Checks of the measures

- `tests/test_measure.py` runs the measures on synthetic two-tone records. It covers a held state whose forced victim voltage is half the aggressor's, losses at 1.95, 2.05 and 2.15 µs and either side of the 2.0 µs row, a loss just past the window, unequal tones in both orders, a start on the wrong tone, hand values of tone, swing, supply and start-up, a block that never starts, and missing and garbled records.
- `tests/test_bench.py` sets one `state1` run at tt on the schematic beside the same deck measured by plain ngspice `meas` statements. The tone agrees within 0.05% and the swing within 0.5%. It also runs state 1 with tank 1's Q lowered to 8, which holds, and to 6, which is lost.
- `tests/test_inductor.py` compares the inductor model's Q from an ngspice AC run with the hand values, 12 at 600 MHz and 27 °C and 9.79 at 85 °C.
- `tests/test_pair.py` recovers a synthetic cubic to 1e-6 and the Taylor terms of I·tanh(v/Vx) within 2% over the ±0.3 V window. It holds the window's floor from both sides, a fit one point short of its 21, a window past the sweep, and missing and garbled sweeps. On the schematic at tt the ±0.3 V fit gives k1 = 2.105 mS and k3 = −0.424 mA/V³. ngspice's small-signal conductance of the pair from AC runs is 2.105 mS at v = 0, and its rise to 0.2 V gives k3 = −0.414 mA/V³ by hand.
- `tests/test_tank.py` reads 1 kΩ and 1.5 kΩ parallel RLC tanks within 1% through the same AC record. On the block's tank bench at tt it reads R1 and R2 at 540 MHz within 2% of Q·ωL by hand (989.6 Ω), and finds state 1's zero-phase point at Q1 = 12 and none at Q1 = 5.
- `tests/test_margin.py` checks the margins against a hand calculation and against the derivation's expressions, swaps R1 and R2 in both orders, and prints margins of 0.099 and 0.101 mS either side of the row. It also predicts synthetic states that hold, cannot exist and cannot start, and runs the margin bench on the schematic.
