# Tail-current sweep and the tail_width_doubled fault

This sweep was run on the DAC of 10 µm units, before the DAC was redrawn with 40 µm units, and has not been run again since.

The tail DAC mirrors IBIAS, 60 µA nominal, from a reference diode of 2 units into a base branch of 32 units and bit branches of 4, 8, 16 and 32 units. Each unit is 10 µm wide and 1 µm long. The fault `tail_width_doubled` (`tests/faults/tail_width_doubled.patch`) doubles W of the output units MBASE and MU0 to MU3 and of their dummies MDUM to 20 µm, in the schematic and in the layout's output row. The reference diode, the code switches and the enable devices keep their widths. Its entry in `signoff/dual_osc.toml` expects `spec:hold2` to fail on the committed codes, which it must not re-trim.

The derivation says that the margins rise with k1, so more tail current should hold a state better, while the paper's text expects the reverse. We ran state 2 at the real tail DAC's codes with the nominal and the doubled output width to see which holds.

## Run

We ran `make tail-sweep`, which runs `python3 -m zarso.tail_sweep` from the project's root after `make netlists gds`, on the committed sizes. It copies the project to `build/tail_sweep/patched_project`, applies the patch with `patch -p1`, runs `make netlists gds` there and extracts both projects with `signoff extract signoff/dual_osc.toml`. Both extractions match their schematics. It then runs the sign-off bench's own deck, `bench.state_deck(2, ...)`, in 22 runs, 4 at a time, each with one ngspice thread.

- At tt on the schematic netlist, outside sign-off (`runner.tt_environment`), at the tail codes 0, 2, 4 and so on up to 14, with both widths.
- At each corner of the limits file on the extracted netlist, with both widths, at the die's bench code in `trim/fixed_codes.csv` (tt 4, ss_hot 6, ff_cold 3). Each corner's header is `sizing.point_header` for its die at its temperature and supply, as sign-off lays it out.

The decks, logs and records are in `build/tail_sweep/runs`, and the table is also written to `build/tail_sweep/sweep.csv`.

The tail current in the tables comes from the DAC's DC run of `zarso.dac`, with SINK held at 0.6 V, on the schematic netlist of the same width under the run's own header. The extracted netlist is flat and has no `tail_dac` to run alone, so the corner rows take the schematic's DAC at that corner. At the tt code 4 the doubled width sinks 2.892 mA against 1.401 mA, 2.06 times as much. The ratio is 2.08 at ss_hot and 2.05 at ff_cold.

## Results at tt on the schematic

| Width | Code | Tail, mA | Hold, µs | Swing, V | Tone, MHz | Supply, mA | Victim, mV |
|---|---|---|---|---|---|---|---|
| nominal | 0 | 0.934 | 2.200 | 1.733 | 681.776 | 1.023 | 0.009 |
| nominal | 2 | 1.167 | 2.200 | 1.967 | 680.055 | 1.254 | 0.037 |
| nominal | 4 | 1.401 | 2.200 | 2.167 | 678.474 | 1.481 | 0.088 |
| nominal | 6 | 1.634 | 2.200 | 2.342 | 677.139 | 1.701 | 0.079 |
| nominal | 8 | 1.867 | 2.200 | 2.498 | 675.951 | 1.912 | 0.104 |
| nominal | 10 | 2.101 | 2.200 | 2.640 | 675.111 | 2.108 | 0.087 |
| nominal | 12 | 2.334 | 2.200 | 2.752 | 674.607 | 2.279 | 0.079 |
| nominal | 14 | 2.568 | 2.200 | 2.833 | 674.315 | 2.408 | 0.174 |
| doubled | 0 | 1.928 | 2.200 | 2.518 | 675.674 | 1.968 | 0.004 |
| doubled | 2 | 2.410 | 2.200 | 2.768 | 674.358 | 2.338 | 0.213 |
| doubled | 4 | 2.892 | 2.200 | 2.892 | 673.970 | 2.531 | 0.118 |
| doubled | 6 | 3.374 | 2.200 | 2.946 | 673.885 | 2.621 | 0.324 |
| doubled | 8 | 3.856 | 2.200 | 2.976 | 673.834 | 2.673 | 0.120 |
| doubled | 10 | 4.338 | 2.200 | 2.996 | 673.814 | 2.707 | 0.194 |
| doubled | 12 | 4.820 | 2.200 | 3.010 | 673.794 | 2.735 | 0.060 |
| doubled | 14 | 5.302 | 2.200 | 3.020 | 673.768 | 2.754 | 0.050 |

## Results at the corners on the extracted netlist

| Width | Corner | Code | Tail, mA | Hold, µs | Swing, V | Tone, MHz | Supply, mA | Victim, mV |
|---|---|---|---|---|---|---|---|---|
| nominal | tt | 4 | 1.401 | 2.200 | 2.084 | 658.912 | 1.485 | 0.072 |
| nominal | ss_hot | 6 | 1.473 | 2.200 | 1.669 | 617.307 | 1.502 | 1.539 |
| nominal | ff_cold | 3 | 1.410 | 2.200 | 2.556 | 701.837 | 1.522 | 0.084 |
| doubled | tt | 4 | 2.892 | 2.200 | 2.839 | 654.062 | 2.615 | 0.091 |
| doubled | ss_hot | 6 | 3.057 | 2.200 | 2.142 | 614.390 | 2.185 | 0.560 |
| doubled | ff_cold | 3 | 2.894 | 2.200 | 3.403 | 695.718 | 2.869 | 0.018 |

## What the sweep says

Doubling the tail width does not break state hold. State 2 held for the whole 2.2 µs window in all 22 runs, at every code at tt and at every corner's committed code, so hold2 passes everywhere with the fault planted. Sign-off cannot catch `tail_width_doubled` on `spec:hold2`. The entry stays as written, and the fault is to be listed in `signoff/pending` with this sweep as its reason.

Sign-off's own fault run says the same. In the whole run `signoff run signoff/dual_osc.toml` on the committed sizes, the faults check planted the patch in a copy, built it with `make netlists gds` and ran hold2 at the three corners, and reported that no item of `spec:hold2` went from pass to fail.

The victim does not grow in any run. Its component in the last window is at most 1.54 mV, in the nominal run at ss_hot, 61 dB under the held tone, and at most 0.56 mV in every other run.

More tail current raises the swing and pulls the tone down by about 1%, and over this range it makes state 2 no weaker. That agrees with the derivation's direction for state 2, and nothing in the sweep supports the paper's text there.

The DAC's currents above about 2.7 mA are not reached in the running block. The supply current of the doubled runs at tt levels off at 2.75 mA while the DAC's DC current at 0.6 V rises to 5.3 mA. We did not probe the tail node, but a node pulled below the output devices' saturation voltage would give this levelling. The sweep therefore tests the block up to about 2.7 mA of real tail current, and the upper doubled codes add little beyond that.

## Not run

- State 1, the state with the smaller eq. 9 margin in `docs/benches.md`.
- The margin bench with the fault, and the other spec rows of the doubled design. Supply stays under the 3 mA row in every run here, at most 2.869 mA in the doubled run at ff_cold.
- Mismatch samples and the crossing corners.
- Windows longer than the bench's 2.2 µs.
