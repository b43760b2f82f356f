# State benches

## Bench

The state benches run `dual_osc` in the testbench `xschem/tb_state.sch`, with two off-block inductors from `models/inductor.spice`, the IBIAS reference from the supply, the EN and SHORT sources and a kick source across each tank. The bench `state1` starts the 540 MHz state and `state2` the 660 MHz state. Sign-off runs each as `python3 -m zarso.bench NAME`, once for every corner and mismatch sample, on the extracted netlist.

A run goes as follows.

- The operating point is solved with EN low. The active tank's two nodes are then set 50 µV apart on it, and the other tank's nodes are set equal.
- EN rises at 0 with the other tank shorted, and the active tank builds up.
- The shorting switch opens at 1.0 µs. After 10 ns a current pulse leaves about 1 mV on the victim tank.
- The run ends 2.2 µs after release, at 3.2 µs, with a 40 ps maximum step.

The bench looks up the die's codes in `trim/fixed_codes.csv` by process, R and C corner and the two scale parameters, and stops when the die has no row or more than one. This version of the block has no code pins, so the file holds only the dies. Trim will take its place.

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

These figures come from the sign-off run `signoff run signoff/dual_osc.toml` of this version, on the extracted netlist.

| Corner | State | Hold, µs | Tone, MHz | Swing, V | Supply, mA | Start-up, µs |
|---|---|---|---|---|---|---|
| tt | 1 | 2.2 | 541.76 | 2.190 | 1.570 | 0.036 |
| tt | 2 | 2.2 | 659.25 | 2.199 | 1.571 | 0.025 |
| ss_hot | 1 | 2.2 | 512.19 | 1.336 | 1.289 | 0.062 |
| ss_hot | 2 | 2.2 | 617.92 | 1.423 | 1.299 | 0.050 |
| ff_cold | 1 | 2.2 | 571.75 | 3.233 | 1.718 | 0.044 |
| ff_cold | 2 | 2.2 | 701.72 | 3.008 | 1.747 | 0.018 |

Both states held for the whole window in all 40 mismatch samples at tt. The swing of those samples spread from 2.154 to 2.213 V in state 1. Every row except the tones is met. The tones are untrimmed, since the trim banks are not built yet, and they miss the ±2% band at ss_hot and ff_cold.

The victim's component at the window's end is 0.001 to 0.13 mV at tt and ss_hot. At ff_cold in state 1 it stays near 1.6 mV from the second window on, without growing, which is 65 dB under the held tone. It is a floor of the reading there rather than a free victim oscillation.

## Checks of the measures

- `tests/test_measure.py` runs the measures on synthetic two-tone records. It covers a held state whose forced victim voltage is half the aggressor's, losses at 1.95, 2.05 and 2.15 µs and either side of the 2.0 µs row, a loss just past the window, unequal tones in both orders, a start on the wrong tone, hand values of tone, swing, supply and start-up, a block that never starts, and missing and garbled records.
- `tests/test_bench.py` sets one `state1` run at tt on the schematic beside the same deck measured by plain ngspice `meas` statements. The tone agrees within 0.05% and the swing within 0.5%. It also runs state 1 with tank 1's Q lowered to 8, which holds, and to 6, which is lost.
- `tests/test_inductor.py` compares the inductor model's Q from an ngspice AC run with the hand values, 12 at 600 MHz and 27 °C and 9.79 at 85 °C.
