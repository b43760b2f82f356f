# dual_osc

## Design

The block is a complementary cross-coupled LC oscillator on the 5 V thick-oxide devices, run from 3.3 V. The NMOS pair's sources sit on SINK, the output of a 4-bit tail DAC mirrored from IBIAS, and the PMOS pair's sources go straight to VDD. The tank nodes TA, TM and TB carry the off-block inductors, with C1 across TA and TM and C2 across TB and TM. A transmission gate across each tank shorts it for state selection. The schematic `xschem/dual_osc.sch` draws the pairs, the DAC and the two switches as subcircuits with their own symbols.

Each tank needs a 27 nH inductor with a Q of at least 12 at 600 MHz and 27 °C, the load that the link reflects into it included. With a Q of 8, state 2 is lost at tt. The extracted block that `make wiring-check` writes loses it 0.03 µs after release in `python3 -m zarso views run tests/cases/views_product.toml --state 2 --losses 1.5 1.5 --netlist build/extracted/dual_osc.spice`, while the schematic netlist holds it.

The tail DAC is gate-switched. EN passes the reference diode's gate voltage to NBIAS and, when low, pulls NBIAS to VSS. A base branch of 8 LSB always runs from NBIAS, and each code bit connects the gate of its binary branch to NBIAS or pulls it to VSS. The tail current at code c is (8 + c) LSB, and no switch sits in the tail current's path, which keeps the tail node's headroom for the pair.

C1 and C2 are each a fixed MIM array and a 5-bit binary bank, both in the subcircuit `cap_bank`, whose schematic is generated from the sizes file. Bit b of a bank is two groups of 2^b MIM units, one from each tank node to a node of its own, XA or XB, with an NMOS switch between XA and XB. A closed switch puts the two groups in series across the tank. Each of XA and XB has a long NMOS to VSS and a long PMOS to VDD, both gated by the bit, so that a closed switch sits at 0 V with its full gate drive and an open one at VDD, where its junctions are reverse biased. The devices on XA and XB are equal, and the switch has an odd number of fingers, so both tank nodes see the same junctions. The pull devices are 0.5 by 4 µm, since the channel of a larger one added enough fixed capacitance to each node to make the bank far from binary.

The shorting switches are small on purpose (`docs/theory.md`, start-up at the cold corner).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.3 V and ground |
| IBIAS | input | reference current into the DAC's diode, 120 µA nominal, within ±10% |
| TA, TM, TB | inout | tank nodes, L1 between TA and TM, L2 between TM and TB |
| EN | input | enables the tail DAC |
| SHORT1, SHORT2 | input | close the switch across tank 1 or tank 2 |
| TAIL[3:0] | input | tail DAC code |
| CAP1[4:0], CAP2[4:0] | input | bank codes of C1 and C2, a higher code giving a lower tone |

## Devices

W is the finger width and m the number of fingers, since the kit's models are binned by finger width. Every MOS is `nfet_g5v0d10v5` or `pfet_g5v0d10v5`. The pair, DAC and bank sizes are those of `sizes/dual_osc.toml`, chosen by `zarso sizing` (`docs/sizing.md`).

| Part | Devices | W, µm | L, µm | m |
|---|---|---|---|---|
| NMOS pair | `core_pair_n` MA, MB | 6 | 0.5 | 8 |
| PMOS pair | `core_pair_p` MA, MB | 10 | 0.5 | 4 |
| reference diode | `tail_dac` MREF | 40 | 1 | 1 |
| base branch | MBASE | 40 | 1 | 8 |
| binary branches | MU0 to MU3 | 40 | 1 | 1, 2, 4 and 8 |
| DAC dummies | MDUM | 40 | 1 | 2 |
| enable | MEN, MOFF and the inverter MENP, MENN | 2 | 0.5 | 1 |
| code switches | MPASS, MPULL and the inverter MINVP, MINVN of each bit | 2 | 0.5 | 1 |
| switch NMOS, PMOS | `short_switch` MSN, MSP | 10 and 20 | 0.5 | 1 |
| switch inverter | MIP, MIN | 2 | 0.5 | 1 |
| C1, fixed part | `cap_bank` C1, `cap_mim_m3_1` | 16.23 | 16.23 | 4 |
| C2, fixed part | `cap_bank` C2, `cap_mim_m3_1` | 14.31 | 14.31 | 3 |
| bank 1 units | C1A0 to C1A4, C1B0 to C1B4 | 5.99 | 5.99 | 2^b each |
| bank 2 units | C2A0 to C2A4, C2B0 to C2B4 | 4.59 | 4.59 | 2^b each |
| bank 1 switches | MS1_0 to MS1_4 | 8.37, 16.75, 11.16, 22.33, 26.8 | 0.5 | 1, 1, 3, 3, 5 |
| bank 2 switches | MS2_0 to MS2_4 | 6.12, 12.24, 24.48, 16.32, 19.58 | 0.5 | 1, 1, 1, 3, 5 |
| bank pull-downs, pull-ups | MD and MU on each node of each bit | 0.5 | 4 | 1 |

With 120 µA of IBIAS the LSB is 120 µA by hand. The DC run of `make dac-check` reads a 2.2% lower LSB at tt with SINK at 0.6 V (`reports/tail-dac.md`).

## Layout

The layout is drawn by `layout/dual_osc.py` from the cells below, with the finger counts and unit sizes read from `sizes/dual_osc.toml`. The tail DAC sits on the VSS rail along the bottom of the block, with the pairs in a column above its centre and a shorting switch on either side of them. The two trim banks stand on the DAC's ends beside the switches, and the fixed tank arrays, one unit wide, sit above the VDD rail between them. The pairs and the DAC are centred on the block's centre line, and the rails reach equally far on both sides of it.

| Cell | Contents |
|---|---|
| `core_pair_n`, `core_pair_p` | one common-centroid row each, its units in ABBA order repeated, with a dummy finger at each end and a guard ring |
| `tail_dac` | the output rows and the reference diode of the DAC, the enable switch and the four code switches |
| `short_switch` | the transmission gate and its inverter, used twice |
| `tank1`, `tank2` | MIM units in one column, joined on met3 (TM) and met4 (TA or TB) |
| `cap_bank1`, `cap_bank2` | one switched MIM bank each, its switches on the centre line under their unit groups |

TA and TB rise on met4 from the pairs into the top plates on paths that mirror each other about the centre line. The pair cells put TA's bar below TB's, so each bar takes a met3 lead of the same length to its pair's middle, where a via3 stack meets the riser. The stacks of both nodes sit at the same heights, and TB's leads are TA's turned about each pair's middle. The SINK lead from the DAC runs on over the n pair's TB bar, so that it crosses both drain bars. Switch 2 is switch 1 mirrored about the centre line, with its A port on TB and its B port on TM, so that both tank nodes meet the same switch wiring. TA and TB reach their banks through a strap in each tank's lowest unit, which also takes the switch's lead. TM is the met3 rail along the bottom of both arrays, and each bank's TM side reaches it on met4 through the gap above the DAC and the inner port of its switch. VDD reaches the DAC's corners and the banks through the same gap. Every pin is labelled on metal in the top cell, and the control and bias pins leave on met3 at the bottom edge.

### Trim banks

Each bit of a bank is a band turned by 180° about its switch's centre, so that XB is the exact image of XA, with its diffusion, vias, pull devices and units. A true mirror cannot be drawn once a switch has three fingers, since the XA and XB bars would have to cross on the same metal. The XA and XB groups of units sit over the bit's switch and pull devices, on met3 and met4 only. Each group's bottom plates are joined on met3 and reach the switch's node through a single via2 stack, so that a missing stack opens the group and LVS fails. The CAP lines and VSS leave on the TM side and VDD on the other, and all met3 keeps 1.34 µm from any capm but its own plate, as Magic's capm rule asks.

### Tail DAC

The output units and the dummies sit in one row, since the single LSB finger cannot split over two. The gate order of the row is a palindrome, so the base, each binary weight and the reference share the row's centre. The odd finger of bit 0 sits on a centre island beside the reference diode, which is a diffusion island of its own, so that the output units can be resized without touching it. The dummies sit at the row ends, each between two VSS strips. The 40 µm fingers are taller than the 30 µm that latch-up allows between two p-taps, so a p-tap column stands in each gap between the halves and the middle islands.

The output gates drop onto a bus of met2 tracks under the row, one for each of NBIAS, G0 to G3 and IBIAS. The enable switch and the switches of bits 2 and 3 sit right of the row, and those of bits 0 and 1 left of it. Each switch is one NMOS island holding the pass, pull-down and inverter devices, with its inverter PMOS level with it. A channel of met1 verticals on each side lifts the bus tracks to the switches. All NMOS share one p-tap ring, and the PMOS of each side sit in an n-tap ring of their own outside it.

VSS leaves the row on met3 straight down to the VSS rail, in a column on each side of IBIAS, and VDD leaves both n-tap rings up to the VDD rail, so each supply reaches the cell twice. The row's VSS bar runs on over both channels to the sides of the p-tap ring, above the switch bands, so that the row is strapped to the ring at both of its ends. A met4 strap across the top of the cell joins the two VDD ports, so that the n-tap rings are joined in the DAC itself and not only through the block's VDD rail. The VSS columns stay near the centre line so that the block's met3 leads from above may pass over the row further out. IBIAS enters at the middle of the bottom edge, under the reference diode.

### Guard rings and centroids

`make layout-check` runs `layout/check_guard_ring.py` on the built GDS, and CI runs it after the layout build. For each core pair it looks for a tap ring of the pair's kind within 3 µm of the pair's diffusion, a p-tap ring for `core_pair_n` and an n-tap ring for `core_pair_p`. It fails when there is none, when the ring is open, or when no hole of it holds every diffusion and gate of the pair and its dummies. A gap of one grid step in the tap opens the ring. The ring's net is traced with KLayout's netlist extraction on the flattened block through taps, poly, contacts, li and every metal and via, and only the top cell's own labels name it. The ring passes only when that net carries its supply's label and no other.

Wells, diffusion and the substrate are left out of the connectivity, so a ring tied only through them reads as untied. A via3 or via4 over a MIM's capm is left out as well, since it lands on the top plate and not on the metal under the dielectric. Without that, TA, TB and TM read as one net through the tank arrays.

The same check sorts each pair's gates by their net. Gates on TB belong to device A, gates on TA to device B, and the rest are dummies. The area-weighted centroids of the A and B gates must agree within one grid step, 5 nm, in both axes, and each diffusion row must begin and end with a dummy gate. On the repaired block `make layout-check` printed the figures below.

| Pair | Ring | Width | Net | Centroid of A and of B |
|---|---|---|---|---|
| `core_pair_n` | p-tap | 0.600 µm | VSS | (0.0000, 61.5250) µm |
| `core_pair_p` | n-tap | 0.600 µm | VDD | (0.0000, 77.3400) µm |

The check does not look for the n-well under the n-tap ring, nor for gaps in the ring's li or met1.

### Wiring of TA and TB

`make wiring-check` extracts the block with `signoff extract` and sums the parasitic capacitors on TA and on TB in `build/extracted/dual_osc.spice` with `python3 -m zarso.wiring`. Magic writes every capacitor between two nets, with the substrate on VSS, so a capacitor between TA and TB loads both nodes and is counted on each. The whole nets differ by nearly 30%, since they hold the arrays of C1 and C2, which differ by design. The check therefore judges the wiring outside the tanks, which leaves out each node's capacitors to TM and to the switch nodes of its own bank, and fails when TA and TB differ there by more than 2% of the larger.

| Layout | Commit | TA, whole net | TB, whole net | Apart | TA, outside the tanks | TB, outside the tanks | Apart |
|---|---|---|---|---|---|---|---|
| before the repairs | b85acfb | 299.17 fF | 212.02 fF | 29.13% | 70.49 fF | 68.12 fF | 3.36% |
| after the repairs | 1a29743 | 301.10 fF | 214.96 fF | 28.61% | 72.34 fF | 70.92 fF | 1.98% |

Both rows come from `signoff extract --out build/extract signoff/dual_osc.toml` followed by `python3 -m zarso.wiring build/extracted/dual_osc.spice`, which is what `make wiring-check` runs. The repairs that moved the figure were the mirrored switch, which had put TA beside the switch's VSS port and TB beside its control port, and the SINK lead over both drain bars. The 1.4 fF that remain are mostly TA's larger array and bank over the substrate, so the check passes with little margin, and a change near either tank can tip it. Magic's capacitance for a lone met1 square matches the area and fringe values of the kit's tech file (`tests/test_wiring.py`).

## Behavioural model

`models/dual_osc.va` is a Verilog-A model of the block for system benches. Its module `dual_osc` has the block's 23 pins in the netlist's order, with the bus bits as scalar pins. The wrapper `models/dual_osc_model.spice` is a subcircuit `dual_osc` around it, so a bench swaps the block for the model by including the wrapper in place of the block's netlist. `make views` compiles the model with OpenVAF into `build/osdi/dual_osc.osdi`, and the bench loads that file before the circuit is read.

```
.include models/inductor.spice
.include models/dual_osc_model.spice
.control
pre_osdi build/osdi/dual_osc.osdi
.endc
```

| Part | In the model |
|---|---|
| pair | f(v) = k1 v + k3 v³ from TA to TB for the tail code, scaled by EN, with the pair's capacitance across TA and TB |
| tank capacitors | for each cap code, a capacitance in series with its loss, between TA and TM and between TM and TB |
| shorting switches | the switch's on-resistance across its tank, scaled by its input |
| supply | the block's own current from VDD to VSS for the tail code, scaled by EN |
| IBIAS | a resistance to VSS that gives the reference's voltage at its nominal current |
| common mode | 1 MΩ from TA and from TB to half the supply |

Digital inputs are read against half the supply. EN and the shorting inputs act through a tanh over 0.1 V, so that their 1 ns ramps take a few time steps. A code that its table does not hold stops the run with `$fatal`, which fails the operating point with the code named in the log. The model never takes a neighbouring code.

### Tables

`zarso views tables` (`make views-tables`) writes the tables of one condition into `models/dual_osc_tables.va`, which the model includes when it is compiled. The committed tables are those of the tt die at 27 °C and 3.3 V on the schematic netlist. Where a table needs the other codes, it takes the die's own codes from the trim table, tail 5 and banks 13 and 10 at tt.

- k1, k3 and the supply current at each tail code come from the pair sweep that sizing and trim run at every tail code. Each code's cubic is fitted over 1.2 times the mean of the two states' settled swings, found with the swept pair's describing function against the tanks' conductance at each state's zero-phase point. The supply current is the sweep's, averaged over a cycle of that swing, less the reference current.
- The banks, the pair's capacitance and the switches come from the tank bench's runs at every code of each bank, with the other bank at the die's code. Every block in the bench runs at the die's tail code, since the bank switches' junctions follow the common-mode voltage, which a running block sets and a block with EN low does not.
- The bench reads three floating admittances, across the series network, across tank 1 with tank 2 shorted and across tank 2 with tank 1 shorted. With the inductor's own admittance taken from an AC run of the inductor alone, they give the block's admittance across TA and TB and across each tank. Each bank's capacitance and series loss are taken at its own tone, and the pair's capacitance is the mean at both tones. The switch's on-resistance comes from the load before release of the state that closes it.

`tests/test_views.py` splits a network built by hand from known parts and finds them again, and compares the inductor run with its hand value at 600 MHz.

The model leaves out noise, mismatch, the bias ramp after EN (the pair and the supply current switch on with EN), temperature (only the inductors follow `.temp`), the charge that the opening switch leaves on the victim, and every capacitance to ground, which the split folds into the three floating admittances.

### Against the transistors

Two configurations in `tests/cases/` judge the model, both at tt on the schematic netlist. The product configuration is the block at the tt die's codes with the bench's inductors. The loss configuration has tail code 0, banks 18 and 10, Q1 = 34.3 and Q2 = 5.7, where ZARSO predicts state 2 lost with `margin_state2` at −0.386 mS. `make views-reference` runs both states of both with the block and with the model, one run at a time, and writes `reports/verilog-a.csv` and `reports/verilog-a.md`. `make views-check`, which CI runs, repeats the model's four runs and compares them with the committed transistor-level runs. Held tones must agree within 1% and held swings within 10%, and both runs of a state must show the same of the bench's three outcomes, held, lost after release, or not running at release, which takes in a block that never started.

In the product configuration the model holds both states, as the block does, with tones 0.15% above and 0.40% below the block's and swings 5.6% and 4.6% under. The dearest model run cost 1/40 of the cheapest transistor-level run. These figures are from the `make views-reference` run that wrote `reports/verilog-a.md`.

The tables come from the schematic netlist and leave out the layout's parasitics, so at the trim table's codes the model's tones lie about 4% above the laid-out block's (555.27 and 696.20 MHz on the schematic against 534.89 and 663.77 MHz extracted, at tt).

In the loss configuration both hold state 1, but the model's swing is 34% under the block's. The model has one cubic a tail code, and at Q1 = 34 the block's pair, which limits its current, swings far past the window that the cubic was fitted over. The miss is listed as `zarso:views:loss:state1:swing`.

Neither the block nor the model runs state 2 at release in the loss configuration. Before release, switch 1 closes tank 1 through 506 Ω, which does not short a tank 1 of Q1 = 20 or more, and the block runs the 540 MHz mode before release. The bench therefore reads a hold of 0, so the loss configuration shows no state 2 that is lost after running. We sought one with `python3 -m zarso views run tests/cases/views_loss.toml --state 2` and the options below, each a transistor-level state run.

| Tail | Banks | Q1 | Q2 | ZARSO, state 2 | Tone at the window's end, MHz |
|---|---|---|---|---|---|
| 0 | 13, 10 | 40.0 | 6.3 | lost, −0.326 mS | 549.51 |
| 0 | 13, 10 | 48.0 | 6.3 | lost, −0.377 mS | 548.78 |
| 0 | 13, 10 | 30.0 | 6.3 | lost, −0.226 mS | 550.97 |
| 0 | 13, 10 | 24.0 | 6.3 | cannot exist | 552.35 |
| 0 | 28, 10 | 20.0 | 5.0 | lost, −0.302 mS | 513.05 |
| 0 | 18, 10 | 34.3 | 5.7 | lost, −0.386 mS | 535.83 |
| 2 | 18, 10 | 34.3 | 5.7 | lost, −0.328 mS | 534.01 |
| 8 | 18, 10 | 34.3 | 5.7 | lost, −0.226 mS | 532.17 |

Every run read a hold of 0 with the block on the 540 MHz mode. A lossier tank 2 is what makes `margin_state2` negative, and the same loss lets the weakly shorted tank 1 win before release. The item stays open as `zarso:views:loss_state2_released`, and ZARSO's missing start check before release as `zarso:theory:start_before_release`.

## Status

Sign-off's physical checks on this version (`signoff run signoff/dual_osc.toml --only drc,lvs,pex,lef,rebuilt,lock`) pass DRC on both decks, LVS, extraction, the LEF check and the rebuild of the committed LEF, and measure an area of 21,406 µm². Our layout check finds each pair inside a closed ring on its supply with coinciding centroids, and the wiring check puts TA and TB 1.98% apart outside the tanks. In the clean-clone CI run of commit 1384d35 the spec checks on the extracted block, with the tail and banks at the codes of the trim table, met all 15 rows at the three corners and in the mismatch samples (`docs/benches.md`).

Trim now qualifies seven dies, the five of the corners and crossings and ss and ff with typical R and C, and requires an existence margin of 1.25 for both states at every point. No die closes, since every die's state 2 existence margin at 85 °C lies between 0.963 and 1.056, and no size of the block that we tried reaches the bar (`docs/theory.md`). Ff and ss with low R and C lose state 2 at 85 °C and 3.0 V, outside the sign-off corners, in trim's checks and at the crossings ff_hot and ss_lowc_hot (`reports/trim.md`, `reports/crossings.md`). The five other dies hold it there. The DAC's output units leave saturation at five of the seven dies at 3.0 V and full swing (`reports/saturation.md`), and the tone-against-code check still fails where state 2 has no zero-phase point at the ends of the banks (`reports/tone-code.md`).
