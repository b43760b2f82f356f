# Sizing of dual_osc

## What is sized

`zarso sizing` chooses the finger counts of the two cross-coupled pairs, the tail DAC's reference and LSB finger counts and the nominal IBIAS, and then the two trim banks. Everything else is held fixed in `zarso/sizing.py`, as the table shows. The chosen sizes are written to `sizes/dual_osc.toml`, a generated file that names its generator. The layout scripts read it, and `tests/test_schematic.py` fails when a size in the schematic differs from it.

| Part | Searched | Fixed |
|---|---|---|
| n pair | fingers a device, 4 or 8 | W = 6 µm, L = 0.5 µm |
| p pair | fingers a device, 4 or 8 | W = 10 µm, L = 0.5 µm |
| tail DAC | LSB fingers and nominal IBIAS, in four pairs | unit W = 10 µm, L = 1 µm, 2 reference fingers, a base of 8 LSB, 4 dummies |

The finger counts are multiples of four so that each pair keeps its common-centroid ABBA order. The tail current at code c is (8 + c) LSB, and the LSB is IBIAS times the LSB fingers over the reference fingers. The grid holds 16 candidates and is refused when it holds more than that.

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

The held tone sits below the tone of the series network with the pair off. Sizing runs both state benches once at the tt die on its codes and takes the offset of each held tone from the AC tone at the same codes. It then sizes the banks again against the tones less those offsets. With `--extracted`, the state benches run on the extracted block, so that the offsets also carry the wiring that the schematic lacks. That block was drawn from the sizes file as it stands, so the AC tone is read on that file's banks at its tt codes, and those codes are where the second sizing starts. In two AC runs at tt on the schematic, with earlier bank sizes, the small-signal network with the pair on at the tt tail code read tone 2 2.4 and 3.6% below the network with the pair off, which is further from the held tone than the reading with the pair off, so it is not used.

Last, each die's codes are checked by one more AC run, within ±1% of both tones, and trim's qualifier is run again at every die and point with the banks at those codes, so that their loss is in the tank resistances.

## Result

The run is `make sizes`, which runs `python3 -m zarso sizing` on the schematic netlist. It made 800 ngspice runs in about 19 minutes with 8 runs at a time, while nothing else ran.

| Candidate | Outcome |
|---|---|
| n4 p4, 100 µA LSB from 100 µA | rejected, tt takes code 14 |
| n4 p4, 120 µA LSB from 120 µA | rejected, no code holds margin1 at ss, 85 °C and 3.0 V (0.181 mS at code 15) |
| n4 p4, 100 µA LSB from 50 µA | rejected, no code holds margin1 at ss, 85 °C and 3.0 V (0.173 mS at code 15) |
| n4 p4, 120 µA LSB from 60 µA | rejected, ss takes code 14 |
| n4 p8, all four DACs | rejected, tt or an ff die takes code 1 |
| n8 p4, 100 µA LSB from 100 µA | codes 7, 9, 5, 12, 4, 1.567 mA |
| n8 p4, 120 µA LSB from 120 µA | codes 5, 6, 3, 9, 2, 1.636 mA |
| n8 p4, 100 µA LSB from 50 µA | codes 7, 9, 5, 11, 3, 1.523 mA |
| n8 p4, 120 µA LSB from 60 µA | codes 4, 6, 3, 8, 2, 1.478 mA, chosen |
| n8 p8, all four DACs | rejected, tt or ff takes code 0 or 1 |

The codes are given for tt, ss, ff, ss with low C and ff with high C, in that order, and the current is the predicted supply current at the tt die and 27 °C. The chosen block has 8 n fingers and 4 p fingers a device and a 120 µA LSB mirrored from 60 µA of IBIAS. Its tail is 1.44 mA at the tt code of 4.

We read the saved sweeps of the chosen candidate again with `trim.binding_point`. At every die the code is set by margin1 at 85 °C and 3.0 V, where one code lower reads 0.185 to 0.196 mS. At the chosen codes the other bars hold at every point with room. The least predicted swing is 1.52 V, the longest start-up 0.042 µs and the largest supply current 1.76 mA. The wider n pair is what lets the ss die pass.

Two earlier runs chose other DACs on other versions of the block. The first had the shorting switch at twice its present width, and on it state 1 at ff_cold missed its start-up row on the extracted netlist, which led to the smaller switch (`docs/theory.md`). The second read each tank's resistance with the block's own closed switch across the other tank, which adds the switch's loss to the reading. The tank bench now shorts the other tank with a bench source instead.

### Bank run

The bank run is `python3 -m zarso sizing --keep-tail --jobs 4 --extracted build/x/dual_osc.spice`, which keeps the pair and DAC above and sizes the banks. The extracted netlist was written by `signoff extract --out build/x_log --to build/x signoff/dual_osc.toml` from the block as committed. The run made 68 ngspice runs in 10 minutes with 4 runs at a time, while sign-off's spec check shared the machine. The held tones on the extracted block sat 2.39% and 4.01% below the tones of the series network at the tt die.

| Bank | Unit side, µm | Step, fF | Fixed part | Target codes | Largest step at tt, any die |
|---|---|---|---|---|---|
| 1 | 6.0 | 38.3 | 4 units of 16.25 µm, 2.162 pF | 2.1 to 28.3 | 0.75%, 0.79% |
| 2 | 4.6 | 22.9 | 3 units of 14.33 µm, 1.265 pF | 2.1 to 28.4 | 0.86%, 0.89% |

The step is half a unit's typical capacitance, and the largest steps are those of the fitted lines. These sizes were chosen by the run before it, the same command on the block drawn from the previous sizes, whose held tones sat 2.37% and 3.95% below. This run found that they still fit in its first round and kept them. The AC run at the landing codes put every die within 0.5% of both tones.

| Die | Tail code | Bank codes | Tone 1 | Tone 2 |
|---|---|---|---|---|
| tt | 5 | 11, 10 | −0.05% | +0.43% |
| ss | 6 | 2, 2 | +0.05% | +0.18% |
| ff | 4 | 22, 21 | −0.00% | +0.25% |
| ss with low R and C | 11 | 22, 21 | −0.06% | +0.14% |
| ff with high R and C | 2 | 2, 2 | +0.16% | +0.32% |

With the banks at these codes and their loss in the tank resistances, the qualifier kept the tail codes of the sizes file. Against the run without banks, they are one, one and three codes higher at tt, ff and ss with low C. The ss die with low C takes code 11, still two codes inside the DAC's range. The predicted supply current at the tt die is 1.595 mA.

Sign-off's spec checks on the extracted block at these codes (`signoff run signoff/dual_osc.toml --only spec`) passed all 15 rows. The held tones were 539.7, 539.3 and 538.9 MHz in state 1 and 662.8, 651.1 and 670.1 MHz in state 2, at tt, ss_hot and ff_cold.
