# Simulation budget

## Device count

The extracted netlist of the first layout, written by `signoff extract signoff/dual_osc.toml`, has 62 device instances and 59 parasitic capacitors.

| Device | Instances |
|---|---|
| nfet_g5v0d10v5 | 34 |
| pfet_g5v0d10v5 | 21 |
| cap_mim_m3_1 | 7 |

The pairs are drawn with 4 fingers a device, 6 µm wide for the n pair and 10 µm for the p pair, so that each finger sits inside one model bin. The four dummies of the pairs and the two of the mirror row are counted above. The tail mirror's 12 fingers are the largest group, and the 4-bit DAC will replace them.

## Time of one run

The deck of the first extraction report (1.8 µs at a 40 ps maximum step, one thread) took 41 s for both states, about 20 s a state. Scaled to the state bench's 3.2 µs, one run would take about 37 s, or 0.6 core-minutes, against 0.7 in the plan. The state bench itself is not built yet, so this figure is an estimate until it is timed.
