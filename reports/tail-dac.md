# Tail DAC codes at tt

The tail DAC `tail_dac` is a binary-weighted NMOS mirror of unit devices, 10 µm wide and 1 µm long. The reference diode has 2 units, the base branch 32 units and the bits 4, 8, 16 and 32 units. EN passes the diode's gate to the base branch, and each bit's pass switch connects its branch's gate to it or, when the bit is low, pulls the gate to VSS. With IBIAS at 60 µA one LSB is 120 µA by hand, and the tail runs from 8 LSB at code 0 to 23 LSB at code 15.

## Run

We ran `python3 -m zarso.dac` from the project's root on the schematic netlist. It runs at tt outside sign-off, with the kit's tt library, 27 °C, VDD at 3.3 V and IBIAS at 60 µA, and holds SINK at 0.6 V, the tail node's mean at tt. One ngspice process steps the four bit parameters through the 16 codes with an operating point each. The deck and its log are written to `build/dac`.

| Code | Current (µA) | Step (LSB) |
|---|---|---|
| 0 | 933.746 |  |
| 1 | 1050.460 | 1.0000 |
| 2 | 1167.180 | 1.0000 |
| 3 | 1283.900 | 1.0000 |
| 4 | 1400.620 | 1.0000 |
| 5 | 1517.340 | 1.0000 |
| 6 | 1634.060 | 1.0000 |
| 7 | 1750.770 | 0.9999 |
| 8 | 1867.490 | 1.0000 |
| 9 | 1984.210 | 1.0000 |
| 10 | 2100.930 | 1.0000 |
| 11 | 2217.650 | 1.0000 |
| 12 | 2334.370 | 1.0000 |
| 13 | 2451.080 | 0.9999 |
| 14 | 2567.800 | 1.0000 |
| 15 | 2684.520 | 1.0000 |

The LSB is 116.718 µA and the worst step is 0.9999 LSB, into code 13, so the check passes. It asks for a rising current at every code and every step within 0.5 LSB of one LSB. The departures from one LSB are within the resolution of the six digits that ngspice prints.

## Comparison with the hand figures

Both end codes are 2.7% under the hand figures of 960 and 2760 µA. The diode's drain is at its gate voltage, 1.01 V in the hand deck below, while the output devices sit at 0.6 V. The mirror loses that much to the lower drain voltage. The shortfall is the same at every code, so the steps stay at one LSB.

`tests/test_dac.py` compares code 4, the tt code of `trim/fixed_codes.csv`, with a separate deck of the kit's tt library, one reference diode of 2 units and 48 unit devices. Both give 1400.620 µA, since no DC current flows through the gate switches.

## Not run

- Other corners, temperatures and mismatch samples.
- Other SINK voltages. The tail node moves with the swing in the block, and the 3% loss to drain voltage moves with it.
- The extracted netlist, and the DAC inside the running oscillator.
- EN held low.
