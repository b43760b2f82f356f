# Tail-current sweep and the tail_width_doubled fault

The tail DAC mirrors IBIAS, 60 µA nominal, from a reference diode of 2 units into a base branch of 32 units and bit branches of 4, 8, 16 and 32 units. Each unit is 10 µm wide and 1 µm long. The fault `tail_width_doubled` (`tests/faults/tail_width_doubled.patch`) doubles W of the output units MBASE and MU0 to MU3 and of their dummies MDUM to 20 µm, in the schematic and in the layout's output row. The reference diode, the code switches and the enable devices keep their widths. Its entry in `signoff/dual_osc.toml` expects `spec:hold2` to fail on the committed codes, which it must not re-trim.

The derivation says that the margins rise with k1, so more tail current should hold a state better, while the paper's text expects the reverse. We ran state 2 at the real tail DAC's codes with the nominal and the doubled output width to see which holds.

## Run

We ran `python3 -m zarso.tail_sweep` from the project's root after `make netlists gds`. It copies the project to `build/tail_sweep/patched_project`, applies the patch with `patch -p1`, runs `make netlists gds` there and extracts both projects with `signoff extract signoff/dual_osc.toml`. Both extractions match their schematics. It then runs the sign-off bench's own deck, `bench.state_deck(2, ...)`, in 22 runs, 4 at a time, each with one ngspice thread.

- At tt on the schematic netlist, outside sign-off (`bench.tt_environment`), at the tail codes 0, 2, 4 and so on up to 14, with both widths.
- At each corner of the limits file on the extracted netlist, with both widths, at the die's bench code in `trim/fixed_codes.csv` (tt 3, ss_hot 6, ff_cold 2). Each corner's header is `sizing.point_header` for its die at its temperature and supply, as sign-off lays it out.

The run took 5.7 minutes of wall time and 17.6 core-minutes. The decks, logs and records are in `build/tail_sweep/runs`, and the table is also written to `build/tail_sweep/sweep.csv`.

The tail current in the tables comes from the DAC's DC run of `zarso.dac`, with SINK held at 0.6 V, on the schematic netlist of the same width under the run's own header. The extracted netlist is flat and has no `tail_dac` to run alone, so the corner rows take the schematic's DAC at that corner. At the tt code 3 the doubled width sinks 2.651 mA against 1.284 mA, 2.06 times as much. The ratio is 2.08 at ss_hot and 2.05 at ff_cold.

## Results at tt on the schematic

| Width | Code | Tail, mA | Hold, µs | Swing, V | Tone, MHz | Supply, mA | Victim, mV |
|---|---|---|---|---|---|---|---|
| nominal | 0 | 0.934 | 2.200 | 1.698 | 677.554 | 1.023 | 0.051 |
| nominal | 2 | 1.167 | 2.200 | 1.934 | 675.858 | 1.255 | 0.062 |
| nominal | 4 | 1.401 | 2.200 | 2.136 | 674.295 | 1.483 | 0.067 |
| nominal | 6 | 1.634 | 2.200 | 2.314 | 672.935 | 1.703 | 0.077 |
| nominal | 8 | 1.867 | 2.200 | 2.464 | 671.782 | 1.915 | 0.051 |
| nominal | 10 | 2.101 | 2.200 | 2.611 | 670.900 | 2.112 | 0.046 |
| nominal | 12 | 2.334 | 2.200 | 2.725 | 670.297 | 2.286 | 0.085 |
| nominal | 14 | 2.568 | 2.200 | 2.810 | 669.962 | 2.420 | 0.083 |
| doubled | 0 | 1.928 | 2.200 | 2.495 | 671.430 | 1.971 | 0.171 |
| doubled | 2 | 2.410 | 2.200 | 2.743 | 669.967 | 2.347 | 0.068 |
| doubled | 4 | 2.892 | 2.200 | 2.863 | 669.528 | 2.549 | 0.187 |
| doubled | 6 | 3.374 | 2.200 | 2.921 | 669.391 | 2.641 | 0.070 |
| doubled | 8 | 3.856 | 2.200 | 2.960 | 669.314 | 2.696 | 0.056 |
| doubled | 10 | 4.338 | 2.200 | 2.980 | 669.270 | 2.734 | 0.167 |
| doubled | 12 | 4.820 | 2.200 | 2.994 | 669.229 | 2.761 | 0.082 |
| doubled | 14 | 5.302 | 2.200 | 3.004 | 669.187 | 2.784 | 0.198 |

## Results at the corners on the extracted netlist

| Width | Corner | Code | Tail, mA | Hold, µs | Swing, V | Tone, MHz | Supply, mA | Victim, mV |
|---|---|---|---|---|---|---|---|---|
| nominal | tt | 3 | 1.284 | 2.200 | 1.941 | 654.816 | 1.373 | 0.079 |
| nominal | ss_hot | 6 | 1.473 | 2.200 | 1.624 | 612.898 | 1.503 | 0.130 |
| nominal | ff_cold | 2 | 1.282 | 2.200 | 2.397 | 697.431 | 1.395 | 0.046 |
| doubled | tt | 3 | 2.651 | 2.200 | 2.745 | 649.250 | 2.535 | 0.384 |
| doubled | ss_hot | 6 | 3.057 | 2.200 | 2.107 | 609.804 | 2.200 | 1.581 |
| doubled | ff_cold | 2 | 2.631 | 2.200 | 3.242 | 690.671 | 2.668 | 0.282 |

## What the sweep says

Doubling the tail width does not break state hold. State 2 held for the whole 2.2 µs window in all 22 runs, at every code at tt and at every corner's committed code, so hold2 passes everywhere with the fault planted. Sign-off cannot catch `tail_width_doubled` on `spec:hold2`. The entry stays as written, and the fault is to be listed in `signoff/pending` with this sweep as its reason.

Sign-off's own fault run says the same. We ran `signoff run signoff/dual_osc.toml --only faults --out build/tail_sweep/signoff_faults -j 4`, which planted the patch in a copy, built it with `make netlists gds` and ran hold2 there. The item passed at 2.2 µs at all three corners. We stopped the run when it went on to run every spec row on a clean copy, since that is the whole sign-off's work, so it gave no verdict of its own.

The victim does not grow in any run. We read its component in every 20-period window after release, 30 ns each. The first window holds 63 to 141 mV of the victim tone from the release itself, and by the second window it has fallen to 4.2 mV or less in every run. In the doubled run at ss_hot it then stays between 1.5 and 1.9 mV to the end, 62 dB under the held tone, which is a floor of the reading rather than a victim oscillation that a longer window would see win. In the other doubled runs it stays under 0.8 mV from the second window on.

More tail current raises the swing and pulls the tone down by about 1%, and over this range it makes state 2 no weaker. At the nominal width the victim's component in the second window falls from 3.6 mV at code 0 to 0.37 mV at code 14, so the victim dies faster at higher tail current. That agrees with the derivation's direction for state 2, and nothing in the sweep supports the paper's text there.

The DAC's currents above about 2.7 mA are not reached in the running block. The supply current of the doubled runs levels off at 2.8 mA while the DAC's DC current at 0.6 V rises to 5.3 mA. We did not probe the tail node, but a node pulled below the output devices' saturation voltage would give this levelling. The sweep therefore tests the block up to about 2.7 mA of real tail current, and the upper doubled codes add little beyond that.

## Not run

- State 1, the state with the smaller eq. 9 margin in `docs/benches.md`.
- The margin bench with the fault, and the other spec rows of the doubled design. Supply stays under the 3 mA row in every run here.
- Mismatch samples and the crossing corners.
- Windows longer than the bench's 2.2 µs.
