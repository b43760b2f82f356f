# Review table

This table follows the findings of the plan's design review and of the second review of the plan. For each finding it names the test or run that covers it today, or says that none does yet. Rows that are not covered stay open in `signoff/pending` under the part that will cover them.

## Design review

| Finding | Subject | Covered today by |
|---|---|---|
| DR-1 | tone, swing and supply measured before release | the state benches take tone, swing and supply over the last 200 ns of the window after release (`docs/benches.md`), and sign-off judges them at every corner on the extracted netlist |
| DR-2 | hold detector read the forced response as a growing victim | hold is judged by the two tones' components in 20-period windows. `tests/test_measure.py` holds a state whose forced victim voltage is half the aggressor's, and `tests/test_bench.py` runs state 1 with Q1 = 8 on the schematic, which reads as held |
| DR-3 | states that cannot exist or start had no outcome | the margin step checks existence and start before any margin and gives them as verdicts of their own (`zarso/margin.py`). `tests/test_tank.py` runs the tank bench on the schematic, where state 1 has no zero-phase point within 3% at Q1 = 5 and has one at Q1 = 12. `tests/test_margin.py` predicts a synthetic state that cannot exist and one that cannot start. The fit window has its ±0.3 V floor (`tests/test_pair.py`). A block that never starts prints swing 0 and hold 0 (`tests/test_measure.py`), and state 1 with Q1 = 6 reads as lost in `tests/test_bench.py`. The verdict sweep that keeps every generated case is not built |
| DR-4 | the sign-off run did not fit 60 minutes | one bench a state, 3.2 µs at 40 ps. `docs/budget.md` gives the timed state run (0.61 to 0.65 core-minutes) and the 40 ps against 20 ps run, both from `make time-step`, and the core-minutes of the whole sign-off run, all on the first layout. On the sized block with its tail DAC, `.ci/run` took 20 min 52 s on 8 cores, over the 20-minute budget, which stays open in `signoff/pending`. The DAC was redrawn with one 40 µm finger an LSB, which took the extracted netlist from 218 to 146 MOS instances. `docs/budget.md` gives the state runs before and after from `make state-cost`, whose cost fell to 0.67 to 0.68 of its value and not to half, and the reason. That miss stays open in `signoff/pending` |
| DR-5 | trim, verdict and fault builds repeated the transients | partly. Trim searches the bank codes by AC runs and runs the state benches only in its checks, at most three a die, and it runs outside CI as `make trim`. Its run for this version made 236 ngspice runs, 26 of them state runs, in 87.5 core-minutes (`reports/trim.md`). The fault builds are the narrow targets `netlists` and `gds`, and the tail_width_doubled build reads the committed trim table. The verdict table is not built |
| DR-6 | trim always picked the top tail code | trim's qualifier, `trim.lowest_code`, takes the lowest code that meets all four bars (both margins at least 0.2 mS, swing at least 1.1 V, start-up at most 0.8 µs, supply at most 2.7 mA) at all five points of a die, and stops naming the die and the point where none does. `tests/test_sizing.py` covers code 0 and code 15, each bar just inside and just outside, and points whose codes never meet. Sizing calls it and keeps each die's code two codes inside the DAC's range (`docs/sizing.md`). Trim calls `trim.choose_tail`, which takes the same code and, where none qualifies, the code that misses fewest bars instead of stopping |
| DR-7 | the tail_width_doubled entry was invalid and may be uncatchable | the entry has `fails = "spec:hold2"` and is built with `make netlists gds` on the committed codes. The tail-current sweep with the real DAC (`reports/tail-sweep.md`) holds state 2 at every code and corner with the patch, so the fault cannot be caught. It stays listed in `signoff/pending` and blocks the release |
| DR-8 | removing one contact would not fail LVS | each group of trim units joins its switch node through a single via2 stack (`layout/cap_bank.py`). `tests/faults/cut_trim_contact.patch` removes the stack of bank 1's bit 0 on its XA side, which leaves that group's bottom plates floating, and the sign-off run's fault check finds that LVS fails under it. `tests/test_cap_bank.py` counts one stack a group and finds the plates floating without it, and `tests/test_faults.py` finds that the patch removes the stack of that group only |
| DR-9 | the swapped-loss patch might not reach the verdict | partly. `margin_state1` and `margin_state2` are the only margin functions, in full form, and the margin bench calls them. `tests/test_margin.py` swaps R1 and R2 in both orders and finds that the sign of the state-2 margin changes exactly when k1 lies between the two boundaries. The generator with three cases of 12 in that band and the fault are not built |
| DR-10 | the trim table was keyed by corner name | `trim/dual_osc.csv` has one row for each of the five dies of the corners and of `signoff/crossings.toml` and for ss and ff with typical R and C, keyed by process, R and C corner and the two scales. The benches look their codes up by die only and stop on a die with no row or two (`tests/test_bench.py`). `tests/test_trim_table.py` fails when the committed table lacks its generator line, lacks a die, repeats one, holds another, or has a code out of range |
| DR-11 | the hot corner sat near the limit of the state's existence | the corners in the locked limits stop at 85 °C, and the sign-off's lock check holds them. The margin bench checks existence at every corner in sign-off and stops where a state cannot exist. Both states exist at ss_hot |
| DR-12 | the tail fault did not change the tail current | the patch doubles W of the output units and dummies only. `tests/test_faults.py` runs the DAC's DC run on the clean and the patched schematic at the tt code and finds twice the current within 10%. The sweep runs state 2 at each corner's code on the extracted netlist with the same patch |
| DR-13 | sizing could accept a design that trim then refuses | sizing calls trim's qualifier at the five dies of the corners and of `signoff/crossings.toml`, with all four bars, and applies the two-code guard to that code set. Bank sizing reruns the same qualifier with each die's banks at its codes, so their loss is in the tank resistances. That rerun raised three dies' tail codes, the ss die with low C by three codes to 11, still inside the guard (`docs/sizing.md`) |
| DR-14 | the swing guard was smaller than the accepted prediction error | partly. Trim's transient check runs each state bench at the point where that state is predicted weakest, and raises the tail code one step where a state is lost, the swing is under 1.1 V or the start-up over 0.8 µs (`tests/test_trim.py`). In the trim run on the repaired layout the predicted state 1 swing lay within −3.1 to +2.2% of the transient at every check, and the predicted state 2 swing lay 14.0 to 29.9% above it at every held check. The prediction miss stays open in `signoff/pending` with these figures |
| DR-15 | the verdict transients depended on the trim table | none yet, the verdict sweep is not built |
| DR-16 | two checks of the new parts could not pass as worded | the DAC check asks for a rising current and every step within 0.5 LSB of one LSB (`zarso/dac.py`, `make dac-check`, `tests/test_dac.py`). The banks' check (`zarso/tone_code.py`, `make tone-code`) judges each tone against its own bank's code with the other bank at the tt die's code, and bounds the other tone's movement over the whole range apart. `tests/test_tone_code.py` covers a reversed step, steps and movements just past and just under 1%, and missing and garbled tables. On the extracted block the check fails, and the misses stay listed in `signoff/pending` (`reports/tone-code.md`) |
| DR-17 | trim set the tones from a network with the pair switched off | trim reads the held tones from AC runs of the series network as released, with the pair on at the tail code and the extracted parasitics, at all five points (`zarso/calibration.py`). It shifts them by the offset that the die's transient check shows and picks the cap codes against 1% at 27 °C and 3.3 V and 1.5% at every point. At the tt die the predictions before the offset lie −0.39% and +0.40% from the state benches' tones at 27 °C and 3.3 V, inside the 0.5% asked (`reports/trim.md`). At the codes 5, 11 and 10, two tank-bench runs at tt read tone 2 at 682.0 MHz with the pair off and 660.8 MHz with it on, where the sign-off run held 663.6 MHz |
| DR-18 | a skipped `alterparam` passed a rule of exit code and vectors | `runner.simulate` fails a run on a non-zero exit, on a log line that begins with `Error` or holds the word error, and on any output file, vector or measure that the run asked for and did not get. `tests/test_runner.py` runs ngspice on a deck that exits non-zero, on one that lacks a requested measure, on one whose wrdata file lacks a requested vector and on one whose `alterparam` names a parameter that the deck lacks, and each fails |
| DR-19 | the CI budget would be closed before trim joined CI | trim's rebuild runs outside CI as `make trim`, and a clean clone reproduced the committed table (`docs/budget.md`). CI checks that the table has one row for every die with codes in range (`tests/test_trim_table.py`), and the sign-off judges its codes at the three corners. CI was timed on clean clones on 8 cores and pinned to 2 after the DAC redraw and again after trim. After trim it took 20 min 38 s on 8 cores, 38 s over, and 57 min 51 s on 2. After the layout check a clean clone of commit 9b673d7 took 22 min 5 s on 8 cores, 2 min 5 s over, and 58 min 13 s on 2. The row `zarso:budget:ci_time` gives both and stays open in `signoff/pending` for the 8-core miss |
| DR-20 | the guard ring's tie could not be traced through li and met1 | `layout/check_guard_ring.py`, run by `make layout-check` in CI after the layout build, traces each ring's net with KLayout's netlist extraction on the flattened block through taps, contacts, li and every metal and via, with no well, diffusion or substrate in the connectivity, and names it from the top cell's own labels only. On the block the n pair's ring reads VSS and the p pair's ring VDD. The tests draw both pairs in a top cell with the inner labels stripped, and a ring with no label, a p-tap ring labelled VDD and a VSS label left in the pair cell each fail the check (`tests/test_check_guard_ring.py`). The fault `missing_guard_ring` deletes the n pair's ring, and the sign-off run's fault check finds the check failing under it |
| DR-21 | a trim stop would fail CI, so no row could be listed | where trim cannot close a die it writes the die's best set, and names the die, the point and each missed bar in `reports/trim.md` and in its own rows of `signoff/pending`. It stops only on missing or garbled input or a failed run. `tests/test_trim.py` reaches the check limit on a model die and finds the best set written with its misses named. With the existence bar every die is open, and ff and ss with low R and C also lose state 2 at 85 °C and 3.0 V (DR-24) |
| DR-24 | the existence hand check was wrong by about half | `existence.existence_margin` bisects the factor on the AC result, and `tests/test_existence.py` compares it within 5% with a bisection on the closed-form impedance of two ideal tanks with 27 nH inductors and the same 3% window. The closed form puts the window's edge at R2 = 728.4 Ω for R1 = 989 Ω, and the function's factor agrees within 1%. The review's figure of about 680 Ω is 7% lower, and there our closed form puts the zero-phase point at 635.2 MHz, 3.8% under 660 MHz. The tests also take a network just above and just below a factor of 1.25, two unequal tanks in both orders and missing or garbled AC results. Trim counts a factor under 1.25 as a missed bar at every point, and every die misses it at 85 °C, from 0.963 to 1.056 (`reports/trim.md`). `make hold-study` finds no size of the block that reaches it (`docs/theory.md`) |
| DR-25 | the verdict transients cost four times their budget row | this issue added no device to the block, since no mend was adopted, so the state runs cost what they did. CI was timed again on clean clones on 8 cores and pinned to 2 (`docs/budget.md`). The verdict transients and their digest are not built |
| DR-26 | a Verilog-A run could not cost a twentieth of a transistor run | a model run includes no kit library, only the corner's `.temp` and `.param` lines (`views.Condition.header`). In the `make views-reference` run that wrote `reports/verilog-a.md`, the dearest model run cost 1/40 of the cheapest transistor-level state run on the schematic. The loss configuration was chosen by `margin_state2` of at most −0.3 mS with state 2 existing and starting, as ZARSO predicts them, and sits at −0.386 mS. The block does not run state 2 at release there, nor in seven other recorded attempts, because switch 1 cannot short a tank 1 of high Q before release (`docs/dual_osc.md`). That stays open as `zarso:views:loss_state2_released` |
| DR-27 | the process corners with typical passives were not trimmed | `trim.trim_dies` adds ss and ff with typical R and C and both scales at 1.0 to the five dies of the corners and crossings, and `make trim` writes a row for each of the seven. `tests/test_trim.py` and `tests/test_trim_table.py` check that the table has them. Both held state 2 in trim's checks at 85 °C and 3.0 V, ss at codes 8 13 10 and ff at codes 4 13 10, and both stay open on the existence bar (`reports/trim.md`) |

## Second review

Both cases held for the plan. We ran the shortest simulation that shows each, on the schematic netlist at tt with the bench's inductors, from the project's root with `make netlists` and `ngspice -b reports/second-review/NAME.spice`. Those runs were made on the first version of the block, with nine pins and the fixed mirror. The decks instantiate that block, so they no longer run on the present netlist with its TAIL pins.

**Fixed trim (SR-1).** A die is trimmed once and then sees the whole temperature and supply range, but the plan looked up new codes for each bench condition. With the tail bias fixed at a current that qualifies at 27 °C (swing above trim's 1.1 V), state 1 falls below the 1.0 V swing row when the die warms to 85 °C.

| Run | IBIAS | Swing at 27 °C | Swing at 85 °C |
|---|---|---|---|
| `fixed_trim_27`, `fixed_trim_85` | 60 µA | 1.17 V | 0.91 V |
| `fixed_trim_27`, `fixed_trim_85` | 65 µA | 1.27 V | 0.99 V |

The plan now keys the trim table by die only (process, R and C corner, inductor and reference scales). A code set qualifies only when it meets trim's bars from −40 to 85 °C and from 3.0 to 3.6 V, and every bench uses the die's set at every temperature and supply. Trim now picks one code set a die and judges it at all five points, and every bench reads the die's set at every temperature and supply. With its one set, the tt die's check at 85 °C and 3.0 V read swings of 1.863 V in state 1 and 1.212 V in state 2 (`reports/trim.md`).

**Start-up against the settled swing (SR-2).** The plan timed start-up to 90% of the swing before release, which is reached before 1.0 µs by any oscillation that grows. In `startup_slow_bias` the reference current rises with a 0.5 µs time constant. The swing before release is 1.91 V against 2.27 V settled. The plan's rule reads 0.71 µs, while 90% of the settled swing is first reached at 1.001 µs, just past the 1.0 µs row.

The start-up figure is now taken against the swing settled over the last 200 ns of the run, and the 90% crossing is searched from EN over the whole run, release included. The state benches time it this way (`docs/benches.md`), and `tests/test_measure.py` checks the rule against a hand value on a slowly rising record.
