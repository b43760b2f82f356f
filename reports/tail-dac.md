# Tail DAC codes at tt

The tail DAC `tail_dac` is a binary-weighted NMOS mirror of unit fingers, 40 µm wide and 1 µm long. The reference diode has 1 finger, the base branch 8 fingers and the bits 1, 2, 4 and 8 fingers, with 2 dummy fingers. EN passes the diode's gate to the base branch, and each bit's pass switch connects its branch's gate to it or, when the bit is low, pulls the gate to VSS. With IBIAS at 120 µA one LSB is 120 µA by hand, and the tail runs from 8 LSB at code 0 to 23 LSB at code 15.

## Run

We ran `python3 -m zarso.dac` from the project's root on the schematic netlist of the sizes in `sizes/dual_osc.toml`. It runs at tt outside sign-off, with the kit's tt library, 27 °C, VDD at 3.3 V and IBIAS at 120 µA, and holds SINK at 0.6 V. One ngspice process steps the four bit parameters through the 16 codes with an operating point each. The deck and its log are written to `build/dac`.

| Code | Current (µA) | Step (LSB) |
|---|---|---|
| 0 | 939.344 |  |
| 1 | 1056.760 | 1.0000 |
| 2 | 1174.180 | 1.0000 |
| 3 | 1291.600 | 1.0000 |
| 4 | 1409.020 | 1.0000 |
| 5 | 1526.430 | 0.9999 |
| 6 | 1643.850 | 1.0000 |
| 7 | 1761.270 | 1.0000 |
| 8 | 1878.690 | 1.0000 |
| 9 | 1996.110 | 1.0000 |
| 10 | 2113.520 | 0.9999 |
| 11 | 2230.940 | 1.0000 |
| 12 | 2348.360 | 1.0000 |
| 13 | 2465.780 | 1.0000 |
| 14 | 2583.200 | 1.0000 |
| 15 | 2700.610 | 0.9999 |

The LSB is 117.418 µA and the worst step is 0.9999 LSB, into code 10, so the check passes. It asks for a rising current at every code and every step within 0.5 LSB of one LSB. The departures from one LSB are within the resolution of the six digits that ngspice prints.

## Comparison with the hand figures

Both end codes are 2.2% under the hand figures of 960 and 2760 µA. The diode's drain is at its gate voltage, 1.011 V in an operating point of the reference finger alone at 120 µA, while the output fingers sit at 0.6 V. The mirror loses that much to the lower drain voltage. The shortfall is the same at every code, so the steps stay at one LSB.

`tests/test_dac.py` compares code 5, the tt die's code, with a separate deck of the kit's tt library, one reference finger and 13 unit fingers, within 2%.

## Saturation in the block

The output fingers must stay in saturation at 3.0 V and full swing. `make saturation` runs both states at every die at −40 and 85 °C and 3.0 V on the extracted netlist and reads the least margin vds − vdsat of the base branch over the settled window. Its results are in `reports/saturation.md`.

## Not run

- Other corners, temperatures and mismatch samples in this check.
- Other SINK voltages. The tail node moves with the swing in the block, and the 2% loss to drain voltage moves with it.
- EN held low.
