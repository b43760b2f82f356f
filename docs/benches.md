# State benches

## Bench

The state benches run `dual_osc` in the testbench `xschem/tb_state.sch`, with two off-block inductors from `models/inductor.spice`, the IBIAS reference from the supply, the EN and SHORT sources and a kick source across each tank. The bench `state1` starts the 540 MHz state and `state2` the 660 MHz state. Sign-off runs each as `python3 -m zarso.bench NAME`, once for every corner and mismatch sample, on the extracted netlist.

A run goes as follows.

- The operating point is solved with EN low. The active tank's two nodes are then set 50 µV apart on it, and the other tank's nodes are set equal.
- EN rises at 0 with the other tank shorted, and the active tank builds up.
- The shorting switch opens at 1.0 µs. After 10 ns a current pulse leaves about 1 mV on the victim tank.
- Opening the switch itself leaves 30 to 45 mV on the victim by 20 ns after release at tt, in the runs of `python3 -m zarso.growth` with kicks of 0, 20 and 60 mV. The kick therefore matters only where the release leaves less.
- The run ends 2.2 µs after release, at 3.2 µs, with a 40 ps maximum step.

Every deck puts 1 TΩ from each node to ground with ngspice's `rshunt` option. Without it, tt mismatch sample 20 of state 1 stopped with a time step too small at the kick, 10 ns after release, in the clean-clone CI run of commit 8e18e9c. With it that sample ran through, and the tt runs of both states moved by less than 0.0001% in tone, 0.02% in supply current and 0.2 ns in start-up, with the same swing to 10 µV.

The bench looks up the die's codes in the trim table `trim/dual_osc.csv` by process, R and C corner and the two scale parameters, never by temperature or supply. It stops when the table lacks its generator line, when the die has no row or more than one, or when the row has no tail code. `zarso trim` writes the table (`reports/trim.md`). The bench drives TAIL[3:0], CAP1[4:0] and CAP2[4:0] with those codes.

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

These figures come from sign-off's spec checks in the clean-clone CI run of commit 1384d35 on 8 cores (1115 s), on the extracted netlist, with the corner dies' codes of the trim table that `make trim` wrote on the repaired layout. The codes are given as tail, CAP1 and CAP2.

| Corner | Codes | State | Hold, µs | Tone, MHz | Swing, V | Supply, mA | Start-up, µs |
|---|---|---|---|---|---|---|---|
| tt | 5, 13, 10 | 1 | 2.2 | 534.89 | 2.247 | 1.665 | 0.042 |
| tt | 5, 13, 10 | 2 | 2.2 | 663.77 | 1.676 | 1.683 | 0.039 |
| ss_hot | 6, 3, 2 | 1 | 2.2 | 536.71 | 1.949 | 1.564 | 0.055 |
| ss_hot | 6, 3, 2 | 2 | 2.2 | 652.25 | 1.353 | 1.571 | 0.061 |
| ff_cold | 6, 23, 22 | 1 | 2.2 | 534.83 | 2.963 | 1.982 | 0.047 |
| ff_cold | 6, 23, 22 | 2 | 2.2 | 665.25 | 2.047 | 2.024 | 0.028 |

Both states held for the whole window in all 40 mismatch samples at tt. The swing of those samples spread from 2.214 to 2.280 V in state 1 and from 1.652 to 1.700 V in state 2. Every row is met. The ff_cold tone 1 lies 0.96% under 540 MHz, where trim had predicted 0.18% under. Its offset of −0.546% was read at 85 °C and 3.0 V and does not carry to −40 °C and 3.6 V. In the run before the repair, at codes 6, 25 and 21, the same tone lay 1.72% under against a prediction of 0.97% under, so trim's prediction at ff_cold read high by 0.75% then and by 0.78% now.
