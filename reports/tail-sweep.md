# Tail-current sweep and the tail_width_doubled fault

The tail DAC mirrors IBIAS, 50 µA nominal, from a reference diode of 2 units into a base branch of 32 units and bit branches of 4, 8, 16 and 32 units. Each unit is 10 µm wide and 1 µm long. The fault `tail_width_doubled` (`tests/faults/tail_width_doubled.patch`) doubles W of the output units MBASE and MU0 to MU3 and of their dummies MDUM to 20 µm, in the schematic and in the layout's output row. The reference diode, the code switches and the enable devices keep their widths. Its entry in `signoff/dual_osc.toml` expects `spec:hold2` to fail on the committed codes, which it must not re-trim.

The derivation says that the margins rise with k1, so more tail current should hold a state better, while the paper's text expects the reverse. We ran state 2 at the real tail DAC's codes with the nominal and the doubled output width to see which holds.

## Run

We ran `make tail-sweep`, which runs `python3 -m zarso.tail_sweep` from the project's root after `make netlists gds`, on the committed sizes. It copies the project to `build/tail_sweep/patched_project`, applies the patch with `patch -p1`, runs `make netlists gds` there and extracts both projects with `signoff extract signoff/dual_osc.toml`. Both extractions match their schematics. It then runs the sign-off bench's own deck, `bench.state_deck(2, ...)`, in 22 runs, 4 at a time, each with one ngspice thread.

- At tt on the schematic netlist, outside sign-off (`bench.tt_environment`), at the tail codes 0, 2, 4 and so on up to 14, with both widths.
- At each corner of the limits file on the extracted netlist, with both widths, at the die's bench code in `trim/fixed_codes.csv` (tt 6, ss_hot 9, ff_cold 3). Each corner's header is `sizing.point_header` for its die at its temperature and supply, as sign-off lays it out.

The decks, logs and records are in `build/tail_sweep/runs`, and the table is also written to `build/tail_sweep/sweep.csv`.

The tail current in the tables comes from the DAC's DC run of `zarso.dac`, with SINK held at 0.6 V, on the schematic netlist of the same width under the run's own header. The extracted netlist is flat and has no `tail_dac` to run alone, so the corner rows take the schematic's DAC at that corner. At the tt code 6 the doubled width sinks 2.812 mA against 1.363 mA, 2.06 times as much. The ratio is 2.07 at ss_hot and 2.05 at ff_cold.

## Results at tt on the schematic

| Width | Code | Tail, mA | Hold, µs | Swing, V | Tone, MHz | Supply, mA | Victim, mV |
|---|---|---|---|---|---|---|---|
| nominal | 0 | 0.779 | 2.200 | 1.545 | 682.855 | 0.856 | 0.005 |
| nominal | 2 | 0.974 | 2.200 | 1.776 | 681.463 | 1.053 | 0.032 |
| nominal | 4 | 1.169 | 2.200 | 1.968 | 680.032 | 1.246 | 0.060 |
| nominal | 6 | 1.363 | 2.200 | 2.136 | 678.710 | 1.435 | 0.096 |
| nominal | 8 | 1.558 | 2.200 | 2.288 | 677.536 | 1.620 | 0.112 |
| nominal | 10 | 1.753 | 2.200 | 2.422 | 676.522 | 1.801 | 0.100 |
| nominal | 12 | 1.948 | 2.200 | 2.553 | 675.630 | 1.973 | 0.157 |
| nominal | 14 | 2.143 | 2.200 | 2.664 | 675.011 | 2.133 | 0.082 |
| doubled | 0 | 1.607 | 2.200 | 2.316 | 677.222 | 1.664 | 0.082 |
| doubled | 2 | 2.008 | 2.200 | 2.569 | 675.348 | 2.029 | 0.062 |
| doubled | 4 | 2.410 | 2.200 | 2.773 | 674.354 | 2.336 | 0.089 |
| doubled | 6 | 2.812 | 2.200 | 2.885 | 673.976 | 2.513 | 0.155 |
| doubled | 8 | 3.213 | 2.200 | 2.940 | 673.874 | 2.601 | 0.109 |
| doubled | 10 | 3.615 | 2.200 | 2.969 | 673.822 | 2.653 | 0.190 |
| doubled | 12 | 4.017 | 2.200 | 2.990 | 673.801 | 2.687 | 0.321 |
| doubled | 14 | 4.418 | 2.200 | 3.004 | 673.784 | 2.716 | 0.043 |

## Results at the corners on the extracted netlist

| Width | Corner | Code | Tail, mA | Hold, µs | Swing, V | Tone, MHz | Supply, mA | Victim, mV |
|---|---|---|---|---|---|---|---|---|
| nominal | tt | 6 | 1.363 | 2.200 | 2.053 | 659.121 | 1.439 | 0.094 |
| nominal | ss_hot | 9 | 1.493 | 2.200 | 1.683 | 617.203 | 1.512 | 0.742 |
| nominal | ff_cold | 3 | 1.176 | 2.200 | 2.346 | 703.524 | 1.277 | 0.070 |
| doubled | tt | 6 | 2.812 | 2.200 | 2.829 | 654.093 | 2.591 | 0.268 |
| doubled | ss_hot | 9 | 3.094 | 2.200 | 2.153 | 614.334 | 2.194 | 1.927 |
| doubled | ff_cold | 3 | 2.411 | 2.200 | 3.172 | 696.840 | 2.459 | 0.073 |

## What the sweep says

Doubling the tail width does not break state hold. State 2 held for the whole 2.2 µs window in all 22 runs, at every code at tt and at every corner's committed code, so hold2 passes everywhere with the fault planted. Sign-off cannot catch `tail_width_doubled` on `spec:hold2`. The entry stays as written, and the fault is to be listed in `signoff/pending` with this sweep as its reason.

Sign-off's own fault run says the same. In the whole run `signoff run signoff/dual_osc.toml` on the committed sizes, the faults check planted the patch in a copy, built it with `make netlists gds` and ran hold2 at the three corners, and reported that no item of `spec:hold2` went from pass to fail.

The victim does not grow in any run. Its component in the last window is at most 1.93 mV, in the doubled run at ss_hot, 61 dB under the held tone, and at most 0.75 mV in every other run.

More tail current raises the swing and pulls the tone down by about 1%, and over this range it makes state 2 no weaker. That agrees with the derivation's direction for state 2, and nothing in the sweep supports the paper's text there.

The DAC's currents above about 2.7 mA are not reached in the running block. The supply current of the doubled runs levels off at 2.7 mA while the DAC's DC current at 0.6 V rises to 4.4 mA. We did not probe the tail node, but a node pulled below the output devices' saturation voltage would give this levelling. The sweep therefore tests the block up to about 2.7 mA of real tail current, and the upper doubled codes add little beyond that.

## Not run

- State 1, the state with the smaller eq. 9 margin in `docs/benches.md`.
- The margin bench with the fault, and the other spec rows of the doubled design. Supply stays under the 3 mA row in every run here.
- Mismatch samples and the crossing corners.
- Windows longer than the bench's 2.2 µs.
