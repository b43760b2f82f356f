# Saturation of the tail DAC's output units

The DAC's output units must stay in saturation at 3.0 V and full swing at every die and point. The tail node is the common source of the n pair, and at full swing it dips twice a cycle, so we read the headroom of an always-on unit, vds − vdsat, over the settled window of the state benches.

## Run

We ran `python3 -m zarso.saturation --jobs 4` on the extracted netlist that `make saturation` extracts, `build/extracted/dual_osc.spice`, with the crossings run sharing the 8-core machine. The unit is the first base-branch finger that Magic wrote with its drain on SINK, `X41`. Each of the seven dies of `trim/dual_osc.csv` ran both state benches at −40 and 85 °C and 3.0 V, 28 runs in all, at the die's trimmed codes from the table that `make trim` wrote with the existence bar (tt 6 13 10, ss 6 3 2, ff 6 25 21, ss with low R and C 15 23 21, ff with high R and C 2 3 2, ss with typical R and C 8 13 10, ff with typical R and C 4 13 10). The bench saves the unit's vds and vdsat beside the tank nodes, and the least headroom over the last 200 ns is reported with the vds and vdsat at that instant.

## Results

| Die | Temperature, °C | State | Swing, V | Least vds, V | vdsat there, V | Headroom, mV |
|---|---|---|---|---|---|---|
| tt | −40 | 1 | 2.729 | 0.072 | 0.101 | −29.0 |
| tt | −40 | 2 | 2.105 | 0.280 | 0.122 | 158.6 |
| tt | 85 | 1 | 1.956 | 0.319 | 0.201 | 117.9 |
| tt | 85 | 2 | 1.328 | 0.288 | 0.192 | 96.1 |
| ss | −40 | 1 | 2.728 | 0.084 | 0.101 | −16.1 |
| ss | −40 | 2 | 2.146 | 0.277 | 0.118 | 158.9 |
| ss | 85 | 1 | 1.949 | 0.324 | 0.196 | 127.2 |
| ss | 85 | 2 | 1.361 | 0.276 | 0.186 | 90.1 |
| ff | −40 | 1 | 2.747 | 0.052 | 0.100 | −48.8 |
| ff | −40 | 2 | 2.042 | 0.299 | 0.126 | 173.2 |
| ff | 85 | 1 | 1.994 | 0.306 | 0.204 | 102.3 |
| ff | 85 | 2 | 1.994 | 0.306 | 0.204 | 102.3 |
| ss with low R and C | −40 | 1 | 2.887 | −0.038 | 0.135 | −173.4 |
| ss with low R and C | −40 | 2 | 2.364 | 0.048 | 0.107 | −58.5 |
| ss with low R and C | 85 | 1 | 2.229 | 0.069 | 0.183 | −113.8 |
| ss with low R and C | 85 | 2 | 2.229 | 0.069 | 0.183 | −113.8 |
| ff with high R and C | −40 | 1 | 2.475 | 0.307 | 0.127 | 180.0 |
| ff with high R and C | −40 | 2 | 1.910 | 0.528 | 0.130 | 397.8 |
| ff with high R and C | 85 | 1 | 1.748 | 0.590 | 0.214 | 375.9 |
| ff with high R and C | 85 | 2 | 1.216 | 0.521 | 0.205 | 315.9 |
| ss with typical R and C | −40 | 1 | 2.821 | −0.002 | 0.103 | −105.7 |
| ss with typical R and C | −40 | 2 | 2.289 | 0.128 | 0.113 | 15.3 |
| ss with typical R and C | 85 | 1 | 2.094 | 0.170 | 0.195 | −25.6 |
| ss with typical R and C | 85 | 2 | 1.420 | 0.158 | 0.186 | −28.7 |
| ff with typical R and C | −40 | 1 | 2.488 | 0.262 | 0.118 | 143.7 |
| ff with typical R and C | −40 | 2 | 1.898 | 0.475 | 0.123 | 352.8 |
| ff with typical R and C | 85 | 1 | 1.747 | 0.537 | 0.204 | 332.4 |
| ff with typical R and C | 85 | 2 | 1.180 | 0.460 | 0.195 | 264.6 |

The study fails. The unit leaves saturation in 10 of the 28 runs, in state 1 at −40 °C at every ss and tt die and at ff with low R and C, in state 2 at −40 °C at ss with low R and C, and in both states at 85 °C at the ss dies with low and with typical R and C. The worst is −173.4 mV at ss with low R and C, −40 °C, state 1, where the tail node dips 38 mV below VSS at a swing of 2.887 V. That die's tail code rose from 12 to 15 in the trim with the existence bar, and its worst headroom fell from −140.1 mV. The miss stays listed in `signoff/pending`.

At ff and at ss with low R and C, state 2 at 85 °C reads the same swing and headroom as state 1. It was not held and fell to the 540 MHz tone at 3.0 V with these codes (`docs/theory.md`).

## Mend attempts

`python3 -m zarso.saturation --change NAME --jobs 7` runs a study copy of the block with one change, at −40 °C in state 1 only, where the units leave saturation first, at all seven dies. The product netlist is not edited.

| Change | Runs out of saturation | Worst headroom, mV | Where |
|---|---|---|---|
| none, as drawn | 5 of 7 | −173.4 | ss with low R and C |
| 10 pF from the tail node to VSS (`tail_cap`) | 1 of 7 | −69.8 | ss with low R and C |
| the DAC's reference and output units twice as wide (`wide_mirror`) | 3 of 7 | −130.9 | ss with low R and C |
| both changes (`both`) | 1 of 7 | −49.7 | ss with low R and C |

None of the three restores saturation at ss with low R and C. The tail capacitor holds the tail node through the dip and helps most, but 10 pF of MIM would take about 5,000 µm², which the area row's 25,000 µm² does not leave beside the 21,406 µm² drawn. Wider units lower vdsat by about a quarter, but where the tail node falls below VSS no width restores saturation. We adopted none of them.

## Why the units leave saturation

The headroom is least in state 1 at −40 °C, where the swing is largest, and at the ss dies, whose codes are the highest. The tail node follows the common source of the n pair, which falls as the pair's conducting side swings low. The dip grows with the swing. The swing at the worst runs is 2.73 to 2.89 V against the 1.1 V that trim's swing bar asks for, so a lower tail code at cold would restore the headroom. The codes are fixed a die, so that needs a swing limit in the pair, which has not been designed.

## Hand check of vdsat

`tests/test_saturation.py` runs one 40 µm by 1 µm finger in saturation, biased by a reference finger at 120 µA, at tt and 27 °C. It reads vdsat by the same device quantity as the study and compares it with the gate overdrive vgs − vth, the vdsat of a long-channel device, within 15%. In a run of that deck outside pytest, the model gave a vdsat of 0.186 V against an overdrive of 0.193 V, with the gate at 1.011 V.

## Not run

- The study at 3.6 V and at 27 °C.
- Mismatch samples.
- The units other than the first base-branch finger. The fingers share the row's SINK bar, so their vds differ only by the bar's drop, which the C-only extraction does not carry.
- The mend attempts at 85 °C and in state 2.
