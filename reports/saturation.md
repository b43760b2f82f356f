# Saturation of the tail DAC's output units

The DAC's output units must stay in saturation at 3.0 V and full swing at every corner. The tail node is the common source of the n pair, and at full swing it dips twice a cycle, so we read the headroom of an always-on unit, vds − vdsat, over the settled window of the state benches.

## Run

We ran `python3 -m zarso.saturation --jobs 8` on the extracted netlist that `make saturation` extracts, `build/extracted/dual_osc.spice`, with nothing else on the 8-core machine. The unit is the first base-branch finger that Magic wrote with its drain on SINK, `X41`. Each die of the corners and crossings ran both state benches at −40 and 85 °C and 3.0 V, 20 runs in all, at the die's tail and bank codes of `sizes/dual_osc.toml` (tt 5, ss 6, ff 4, ss with low C 11, ff with high C 2). The bench saves the unit's vds and vdsat beside the tank nodes, and the least headroom over the last 200 ns is reported with the vds and vdsat at that instant.

## Results

| Die | Temperature, °C | State | Swing, V | Least vds, V | vdsat there, V | Headroom, mV |
|---|---|---|---|---|---|---|
| tt | −40 | 1 | 2.684 | 0.112 | 0.105 | 6.5 |
| tt | −40 | 2 | 2.001 | 0.347 | 0.123 | 224.0 |
| tt | 85 | 1 | 1.920 | 0.371 | 0.203 | 167.6 |
| tt | 85 | 2 | 1.920 | 0.371 | 0.203 | 167.6 |
| ss | −40 | 1 | 2.752 | 0.073 | 0.099 | −26.0 |
| ss | −40 | 2 | 2.141 | 0.283 | 0.119 | 163.6 |
| ss | 85 | 1 | 1.985 | 0.313 | 0.195 | 117.7 |
| ss | 85 | 2 | 1.328 | 0.273 | 0.186 | 86.5 |
| ff | −40 | 1 | 2.612 | 0.158 | 0.112 | 45.9 |
| ff | −40 | 2 | 1.848 | 0.413 | 0.126 | 286.9 |
| ff | 85 | 1 | 1.865 | 0.437 | 0.210 | 227.6 |
| ff | 85 | 2 | 1.865 | 0.437 | 0.210 | 227.6 |
| ss with low R and C | −40 | 1 | 2.842 | −0.024 | 0.116 | −140.1 |
| ss with low R and C | −40 | 2 | 2.176 | 0.122 | 0.105 | 16.9 |
| ss with low R and C | 85 | 1 | 2.144 | 0.127 | 0.183 | −55.4 |
| ss with low R and C | 85 | 2 | 2.144 | 0.127 | 0.183 | −55.4 |
| ff with high R and C | −40 | 1 | 2.504 | 0.291 | 0.126 | 165.6 |
| ff with high R and C | −40 | 2 | 1.907 | 0.526 | 0.130 | 396.2 |
| ff with high R and C | 85 | 1 | 1.781 | 0.578 | 0.213 | 365.3 |
| ff with high R and C | 85 | 2 | 1.188 | 0.517 | 0.205 | 311.8 |

The study fails. The unit leaves saturation in 4 of the 20 runs, at the ss die at −40 °C in state 1 and at the ss die with low C in state 1 at −40 °C and in both states at 85 °C. The worst is −140.1 mV, where the tail node dips 24 mV below VSS at a swing of 2.842 V. The miss stays listed in `signoff/pending`.

At tt, ff and ss with low C, state 2 at 85 °C reads the same swing and headroom as state 1. It was not held and fell to the 540 MHz tone at 3.0 V with these codes. This also stays listed.

## Why the units leave saturation

The headroom is least in state 1 at −40 °C, where the swing is largest, and at the ss dies, whose codes are the highest. The tail node follows the common source of the n pair, which falls as the pair's conducting side swings low. The dip grows with the swing. Wider units would lower vdsat, by about 30% for twice the width, but where the tail node falls below VSS no width restores saturation. The swing at the binding runs is 2.75 to 2.84 V against the 1.1 V that the swing row asks for, so a lower tail code at cold would restore the headroom. The codes are fixed a die, as trim will also keep them, so that needs either a tail capacitor that holds the tail node through the dip or a swing limit in the pair. Neither has been designed.

## Hand check of vdsat

`tests/test_saturation.py` runs one 40 µm by 1 µm finger in saturation, biased by a reference finger at 120 µA, at tt and 27 °C. It reads vdsat by the same device quantity as the study and compares it with the gate overdrive vgs − vth, the vdsat of a long-channel device, within 15%. In a run of that deck outside pytest, the model gave a vdsat of 0.186 V against an overdrive of 0.193 V, with the gate at 1.011 V.

## Not run

- The study at 3.6 V and at 27 °C.
- Mismatch samples.
- The units other than the first base-branch finger. The fingers share the row's SINK bar, so their vds differ only by the bar's drop, which the C-only extraction does not carry.
