# Sizing of dual_osc

## What is sized

`zarso sizing` chooses the finger counts of the two cross-coupled pairs, the tail DAC's reference and LSB finger counts and the nominal IBIAS, and then the two trim banks. Everything else is held fixed in `zarso/sizing.py`, as the table shows. The chosen sizes are written to `sizes/dual_osc.toml`, a generated file that names its generator. The layout scripts read it, and `tests/test_schematic.py` fails when a size in the schematic differs from it.

| Part | Searched | Fixed |
|---|---|---|
| n pair | fingers a device, 4 or 8 | W = 6 µm, L = 0.5 µm |
| p pair | 4 fingers a device | W = 10 µm, L = 0.5 µm |
| tail DAC | nominal IBIAS, 100 or 120 µA | unit W = 40 µm, L = 1 µm, one reference finger, one finger an LSB, a base of 8 LSB, 2 dummies |

The finger counts are multiples of four so that each pair keeps its common-centroid ABBA order. The tail current at code c is (8 + c) LSB, and the LSB is IBIAS times the LSB fingers over the reference fingers, here IBIAS itself. The reference has the units' finger, so the mirror keeps one finger shape. The grid holds 4 candidates and is refused when it holds more than 16.

The p pair is held at four fingers. Eight p fingers held state 2 on the schematic but lost it on the extracted block, as the Result section gives.

## Qualifier

Sizing calls trim's own qualifier, `trim.lowest_code`. A die is a process, an R and C corner and the two scale parameters, read from the limits copy and from `signoff/crossings.toml`. The five dies are tt, ss and ff from the limits, and ss with low R and C and ff with high R and C from the crossings. An implant keeps its code over temperature and supply, so each die is predicted at five points, −40 and 85 °C at 3.0 and 3.6 V, and 27 °C at 3.3 V.

At each point one ngspice process sweeps the pair's differential I-V at all 16 codes, and a second runs the tank networks in AC. A code qualifies at a point when both states meet every bar of the table. The die's code is the lowest that qualifies at all five points.

| Bar | Value |
|---|---|
| eq. 9 margin of each state | at least 0.2 mS |
| predicted swing of each state | at least 1.1 V |
| predicted start-up of each state | at most 0.8 µs |
| predicted supply current of each state | at most 2.7 mA |

The margins come from `margin_state1` and `margin_state2` after the existence and start checks. The swing is the amplitude at which the describing function of the swept I-V equals the conductance of the series network at its zero-phase point. The start-up integrates the envelope from the 50 µV seed, first against the load across TA and TB with the other tank shorted and after release against the series network, up to 90% of the swing after release. The supply current is the swept supply current averaged over one cycle at that swing.

A candidate qualifies when every die has a code and each code lies at least two codes inside the DAC's range, from 2 to 13. Of the qualifying candidates the one with the lowest predicted supply current at the tt die and 27 °C is taken.

## Banks

Each tank's capacitor is a fixed MIM array and a binary bank (`docs/dual_osc.md`). Bank sizing (`zarso/banks.py`) chooses the side of the bank's unit, which sets its step, and the side of the fixed units. The bit counts are those drawn in the block and its benches, five a bank, and sizing refuses a range that five bits cannot span. The switch of bit b has 2^b times the LSB's width, which gives each closed unit a quality factor of 30 at its tone with the switch's on-resistance at tt (2156 Ω µm at L = 0.5 µm). Its fingers are at most 32 µm wide and odd in number, so that both nodes of the switch carry equal junctions.

The tones come from AC runs of the whole series network as released, on the tank bench with both shorting switches open and EN low, at 27 °C and 3.3 V. One ngspice process a die steps each bank through every fourth code and its top code, with the other bank held at the die's codes. A straight line of 1/f² against the bank's own code is fitted to each bank at each die. Codes where the other tank lies so close that the state has no zero-phase point are left out of the fit.

Every die is read on two netlists, the schematic as drawn and the schematic with each MIM unit grown to carry the 0.42 fF per µm of capm edge that Magic's extraction adds. A die's codes are taken on the second, which is the nearer to the extracted block, and the range must also cover the first. The bank is resized until every die's target code in both readings lies at least two codes inside each end of the range. One code is the requirement, and the second covers the spread of the held-tone offset between dies. The tt die's largest tone step must stay under 0.9%, below the 1% of the tone-against-code check, and every die's under 1.8%, so that some code lands within ±1%.

The held tone sits below the tone of the series network with the pair off. Sizing runs both state benches once at the tt die on its codes and takes the offset of each held tone from the AC tone at the same codes. A state that is not held over the whole 2.2 µs window stops the run, since its tone is then not a held tone. It then sizes the banks again against the tones less those offsets. With `--extracted`, the state benches run on the extracted block, so that the offsets also carry the wiring that the schematic lacks. That block was drawn from the sizes file as it stands, so the AC tone is read on that file's banks at its tt codes, and those codes are where the second sizing starts. In two AC runs at tt on the schematic, with earlier bank sizes, the small-signal network with the pair on at the tt tail code read tone 2 2.4 and 3.6% below the network with the pair off, which is further from the held tone than the reading with the pair off, so it is not used.

Last, each die's codes are checked by one more AC run, within ±1% of both tones, and trim's qualifier is run again at every die and point with the banks at those codes, so that their loss is in the tank resistances.

## Result

The grid run is `make sizes`, which runs `python3 -m zarso sizing` on the schematic netlist with 8 runs at a time.

| Candidate | Outcome |
|---|---|
| n4 p4, 100 µA LSB | rejected, no code holds margin1 at tt, 85 °C and 3.0 V (0.129 mS at code 15) |
| n4 p4, 120 µA LSB | rejected, no code holds margin1 at tt, 85 °C and 3.0 V (0.161 mS at code 15) |
| n8 p4, 100 µA LSB | codes 8, 11, 6, 13, 4, 1.683 mA |
| n8 p4, 120 µA LSB | codes 5, 8, 3, 10, 3, 1.663 mA, chosen |

The codes are given for tt, ss, ff, ss with low C and ff with high C, in that order, with the banks at their middle codes, and the current is the predicted supply current at the tt die and 27 °C. The chosen block has 8 n fingers and 4 p fingers a device and a 120 µA LSB, one 40 µm finger mirrored from one such finger at 120 µA of IBIAS.

The grid run then stopped in its bank step. Centred on the middle codes and without the held-tone offsets, bank 2's targets spanned 28.9 codes at a step of 0.85%, which five bits cannot cover under 0.9%. The bank run below, centred on each die's codes and with the offsets, found a span of 26.5 codes for the same pair. The chosen pair and DAC and the grid's tail codes were then written into the sizes file outside its generator, with its banks kept, and the bank run regenerated the whole file. The grid run's bank step stays listed in `signoff/pending` as a weakness of the sizer.

An earlier grid that also held 8 p fingers chose n8 p8 with a 100 µA LSB. On the schematic it held state 2 at the tt die at codes 2, 4 and 6, but on the extracted block state 2 fell to 540 MHz within 20 ns of release at every code from 1 to 7. The block with 4 p fingers held it at codes 4 and 6 and lost it at code 2, with the same banks and DAC. These were single state runs of `bench.state_deck` at the tt die with the banks at codes 11 and 10, made by a short script that is not committed. The grid now holds 4 p fingers only, and sizing stops when a state bench at the tt die does not hold its state over the whole window.

### Bank run

The bank run is `python3 -m zarso sizing --keep-tail --jobs 8 --extracted build/x/dual_osc.spice`, which keeps the pair and DAC above and sizes the banks. The extracted netlist was written by `signoff extract --out build/x_log --to build/x signoff/dual_osc.toml` from the block as drawn from the sizes file. We ran it twice. The first run read the held tones 2.45% and 4.08% below the tones of the series network at the tt die, and resized bank 2 twice. The second ran on the block redrawn from its output, read the offsets as 2.43% and 4.04%, found that the banks fit in its first round and kept them, and wrote the same file.

| Bank | Unit side, µm | Step, fF | Fixed part | Target codes | Largest step at tt, any die |
|---|---|---|---|---|---|
| 1 | 5.99 | 38.2 | 4 units of 16.23 µm, 2.157 pF | 2.2 to 28.5 | 0.75%, 0.79% |
| 2 | 4.59 | 22.8 | 3 units of 14.31 µm, 1.261 pF | 2.2 to 28.7 | 0.86%, 0.89% |

The step is half a unit's typical capacitance, and the largest steps are those of the fitted lines. The AC run at the landing codes put every die within 0.6% of both tones.

| Die | Tail code | Bank codes | Tone 1 | Tone 2 |
|---|---|---|---|---|
| tt | 5 | 11, 10 | +0.03% | +0.54% |
| ss | 6 | 2, 2 | +0.13% | +0.28% |
| ff | 4 | 22, 21 | +0.09% | +0.36% |
| ss with low R and C | 11 | 22, 21 | +0.04% | +0.26% |
| ff with high R and C | 2 | 2, 2 | +0.24% | +0.42% |

With the banks at these codes and their loss in the tank resistances, the qualifier gave the tail codes of the table, which the sizes file keeps. Against the grid run at the middle codes, tt keeps code 5, ss and ff with high C take two and one codes less, and ff and ss with low C one more. The ss die with low C takes code 11, two codes inside the DAC's range. The predicted supply current at the tt die is 1.660 mA.

Sign-off's spec checks on the extracted block at these codes, `signoff run signoff/dual_osc.toml --only spec` on 8 cores in 830 s, passed all 15 rows. The held tones were 539.4 to 540.2 MHz in state 1 and 651.7 to 670.9 MHz in state 2 over tt, ss_hot and ff_cold, and the least margin was 0.216 mS in state 1 at ss_hot.
