# Tail DAC codes at tt

The tail DAC `tail_dac` is a binary-weighted NMOS mirror of unit devices, 10 µm wide and 1 µm long. The reference diode has 2 units, the base branch 16 units and the bits 2, 4, 8 and 16 units. EN passes the diode's gate to the base branch, and each bit's pass switch connects its branch's gate to it or, when the bit is low, pulls the gate to VSS. With IBIAS at 100 µA one LSB is 100 µA by hand, and the tail runs from 8 LSB at code 0 to 23 LSB at code 15.

## Run

We ran `python3 -m zarso.dac` from the project's root on the schematic netlist. It runs at tt outside sign-off, with the kit's tt library, 27 °C, VDD at 3.3 V and IBIAS at 100 µA, and holds SINK at 0.6 V, the tail node's mean at tt. One ngspice process steps the four bit parameters through the 16 codes with an operating point each. The deck and its log are written to `build/dac`.

| Code | Current (µA) | Step (LSB) |
|---|---|---|
| 0 | 774.648 | |
| 1 | 871.479 | 1.0000 |
| 2 | 968.310 | 1.0000 |
| 3 | 1065.140 | 1.0000 |
| 4 | 1161.970 | 1.0000 |
| 5 | 1258.800 | 1.0000 |
| 6 | 1355.630 | 1.0000 |
| 7 | 1452.460 | 1.0000 |
| 8 | 1549.300 | 1.0001 |
| 9 | 1646.130 | 1.0000 |
| 10 | 1742.960 | 1.0000 |
| 11 | 1839.790 | 1.0000 |
| 12 | 1936.620 | 1.0000 |
| 13 | 2033.450 | 1.0000 |
| 14 | 2130.280 | 1.0000 |
| 15 | 2227.110 | 1.0000 |

The LSB is 96.831 µA and the worst step is 1.0001 LSB, into code 8, so the check passes. It asks for a rising current at every code and every step within 0.5 LSB of one LSB. The departures from one LSB are within the resolution of the six digits that ngspice prints.

## Comparison with the hand figures

Both end codes are 3.2% under the hand figures of 800 and 2300 µA. The diode's drain is at its gate voltage, 1.08 V in the hand deck below, while the output devices sit at 0.6 V. The mirror loses that much to the lower drain voltage. The shortfall is the same at every code, so the steps stay at one LSB.

`tests/test_dac.py` compares code 7, the tt code of `trim/fixed_codes.csv`, with a separate deck of the kit's tt library, one reference diode and 30 unit devices. Both give 1452.46 µA, since no DC current flows through the gate switches.

## Not run

- Other corners, temperatures and mismatch samples.
- Other SINK voltages. The tail node moves with the swing in the block, and the 3% loss to drain voltage moves with it.
- The extracted netlist, and the DAC inside the running oscillator.
- EN held low.
