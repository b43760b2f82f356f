# Simulation budget

## Device count

The extracted netlist of the block as it stands, written by `signoff extract --out build/extract signoff/dual_osc.toml`, has 146 MOS instances, 131 MIM units and 391 parasitic capacitors. Before the DAC was redrawn with one 40 µm finger an LSB, it had 218 MOS instances and 409 parasitic capacitors.

| Device | Instances | Before the DAC redraw |
|---|---|---|
| nfet_g5v0d10v5 | 107 | 179 |
| pfet_g5v0d10v5 | 39 | 39 |
| cap_mim_m3_1 | 131 | 131 |
| parasitic capacitors | 391 | 409 |

The groups below are counted on the schematic netlist, with the pairs' dummy fingers added from the layout. Each finger and each MIM unit is one instance.

| Group | MOS | Before the DAC redraw |
|---|---|---|
| DAC mirror, 1 reference, 8 base, 15 bit and 2 dummy fingers | 26 | 98 |
| DAC enable and code switches | 20 | 20 |
| trim banks, 24 switch fingers and 40 pull devices | 64 | 64 |
| pairs, 16 n and 8 p fingers and 4 dummies | 28 | 28 |
| shorting switches | 8 | 8 |

## State run after the DAC redraw

We timed one `state1` and one `state2` run at tt on the extracted block, before and after the redraw, with `make state-cost`. It runs `python3 -m zarso.timestep --cost`, which starts the two runs at once on the 8-core machine, each in its own process with one ngspice thread, and reads each process's own CPU time. The block before is that of commit 1b49d7f, built and extracted in a worktree of its own, and both blocks were run at the tt die's codes of that time, tail 5 and banks 11 and 10. In the first round the two blocks ran at the same time, four runs on 8 cores. In the second each block ran with nothing else on the machine.

| Block | MOS | Round | `state1`, core-s | `state2`, core-s |
|---|---|---|---|---|
| before | 218 | 1 | 110.6 | 106.6 |
| before | 218 | 2 | 110.4 | 105.6 |
| after | 146 | 1 | 75.6 | 72.2 |
| after | 146 | 2 | 73.4 | 71.1 |

The held tones moved by less than 0.11% and the swings by less than 0.7% between the blocks. A state run now costs 0.67 to 0.68 of its cost before, not half. The earlier figures of 165 to 181 core-seconds in the section on the banks were taken while other runs shared the machine, and read high.

The cost follows the MOS count. Each run costs 0.48 to 0.52 core-seconds a MOS instance on both blocks, while the MIM units stay at 131 and the parasitic capacitors change by 4%. The redraw took the DAC mirror from 98 to 26 transistors, within the 30 allowed, and did not touch the other 120. Half the cost needs about 109 MOS, 37 fewer again. The banks' switch fingers are already the fewest odd fingers of at most 32 µm that their sizing allows, and the DAC's switches and the shorting switches are single devices. Pairs of half the fingers at twice the width would save 12 MOS, but the pairs are sized as finger counts at fixed widths, and that change has not been tried. The rest would have to come from the banks' 40 pull devices, and fewer of them changes how the open bits are biased, which has not been designed.

The next lever is the plan's third, the mismatch rows on a hold-only bench that starts from the settled state. The mismatch rows take 80 of the spec check's 86 state runs, and each spends 1.0 of its 3.2 µs before release. Dropping that part would save about 30 of the spec check's 106 core-minutes at today's cost. The hold rows ask for 2.0 µs of the 2.2 µs window, so the window itself cannot shrink.

## CI on 8 and 2 cores

We ran `.ci/run` on clean clones with an empty HOME and nothing else running, first after the DAC redraw on commit bf2df02 and again after trim on commit aef5d13. Each time one run had all 8 cores and the other was pinned to two of them with `taskset -c 0,1`. The core-minutes are the user and system time of `.ci/run` and all its children, from the shell's `times`.

| Commit | Run | Wall time | Core-minutes | pytest | Spec check | Faults check |
|---|---|---|---|---|---|---|
| bf2df02 | 8 cores | 21 min 52 s | 123.5 | 264 s | 892 s | 124 s |
| bf2df02 | 2 cores | 57 min 51 s | 107.5 | 222 s | 2931 s | 293 s |
| aef5d13 | 8 cores | 20 min 38 s | 115.2 | 270 s | 812 s | 127 s |
| aef5d13 | 2 cores | 57 min 51 s | 107.0 | 215 s | 2918 s | 310 s |

All four passed, with the faults check open on the listed tail_width_doubled fault. On 2 cores CI fits the 60 minutes with 2 min 9 s to spare, and on 8 cores it misses the 20 minutes by 38 s. Trim's rebuild is outside CI and adds nothing, and its table test is one of pytest's. An earlier 2-core run of commit dad2c97 took 64 min 50 s, but `make trim` shared the machine for its first 23 minutes, and pytest alone took 502 s in it. It is not counted. The 8-core runs use more core-minutes for the same work, since eight runs at once share the cores' caches and memory. The row `zarso:budget:ci_time` gives the last two runs and stays listed until the layout check has landed and CI has been timed again on both.

### After the existence margin

We timed CI again in this session, on a machine that ran the same state bench about 1.6 times slower than in the timings above. The 8-core run was of a clean clone of commit 6850896, with an empty HOME and nothing else running. The 2-core run, pinned with `taskset -c 0,1`, was of commit 9bdf443, which differs from it only in the hold study's deck, a study that CI does not run. For its first 7 minutes one `make state-cost` run and the hold study's mend attempts shared the machine on the other six cores.

| Commit | Run | Wall time | Core-minutes | pytest | Spec check | Faults check |
|---|---|---|---|---|---|---|
| 6850896 | 8 cores | 30 min 29 s | 174.7 | 385 s | 1217 s | 192 s |
| 9bdf443 | 2 cores | 78 min 24 s | 145.2 | 349 s | 3926 s | 394 s |

Both passed, with the faults check open on the listed tail_width_doubled fault. This issue added no device to the block and no run to CI, and pytest's new tests of the existence margin, trim and the studies run no simulation. The tt die's tail code rose from 5 to 6 in the trim with the existence bar, but a state 2 run at tt cost the same at both codes, 108.0 core-seconds at tail 5 and 106.9 at tail 6. Those two runs of `python3 -m zarso.bench state2` were timed side by side, one in a worktree whose trim table held the old tt row, while `make trim` ran on the machine. We read the growth as the machine's. A state run at tt costs 128.4 and 115.4 core-seconds in `make state-cost` on this machine, beside the 2-core CI run, against 73.4 and 71.1 in the table above, and pytest, the spec check and the faults check each took 1.3 to 1.6 times as long as on aef5d13, on either count of cores. CI misses the 20 minutes on 8 cores by 10 min 29 s and on 2 cores misses the 60 minutes by 18 min 24 s. The row `zarso:budget:ci_time` gives both and stays listed.

The spec check is about 98 of the 107 core-minutes on 2 cores. The next lever is therefore the one named above, the mismatch rows on a hold-only bench, which would save about 30 core-minutes, 15 minutes of wall time on 2 cores.

### After the layout check

The layout check, the LEF and the layout repairs added the LEF build, the layout and wiring checks and their tests to CI, and one fault to the faults check. We timed CI on clean clones with an empty HOME and nothing else running. Commit 1384d35 ran on 8 cores in an earlier boot of the machine, on which no state run was timed. Commit 9b673d7, which differs from it only in documents, reports and `signoff/pending`, ran pinned to 2 cores with `taskset -c 0,1` and then on 8 cores.

| Commit | Run | Wall time | Core-minutes | pytest | Spec check | Faults check |
|---|---|---|---|---|---|---|
| 1384d35 | 8 cores, earlier boot | 29 min 17 s | 158.8 | 328 s | 1115 s | 274 s |
| 9b673d7 | 2 cores | 58 min 13 s | 107.2 | 253 s | 2891 s | 308 s |
| 9b673d7 | 8 cores | 22 min 5 s | 117.2 | 266 s | 821 s | 204 s |

All three passed, with the faults check open on the listed tail_width_doubled fault. After the 8-core run of 9b673d7, `make state-cost` in the same clone with nothing else running gave 75.0 and 68.0 core-seconds for the state runs at tt, as in the table above, so this boot ran at the machine's earlier speed. On it CI misses the 20 minutes on 8 cores by 2 min 5 s and meets the 60 minutes on 2 cores with 1 min 47 s to spare. The row `zarso:budget:ci_time` gives both and stays listed for the 8-core miss.

### After the Verilog-A model

The Verilog-A model added its compile, four model runs in `make views-check`, the tests in `tests/test_views.py` and the fault `model_without_pair_capacitance` to CI. The four model runs cost 0.89 to 0.94 core-seconds each in the 8-core run below, well under the budget row of one core-minute, and the fault adds a compile and the same four runs to the faults check. No lever was built with the model. We timed CI on clean clones with an empty HOME and nothing else running. Commit 277b1c8 differs from cb63081 only in a timing helper, the tests and documents.

| Commit | Run | Wall time | Core-minutes | pytest | Spec check | Faults check |
|---|---|---|---|---|---|---|
| cb63081 | 8 cores | 20 min 27 s | 109.2 | 238 s | 768 s | 183 s |
| 277b1c8 | 2 cores | 54 min 52 s | 101.6 | 226 s | 2753 s | 280 s |

Both passed, with the faults check open on the listed tail_width_doubled fault and the new fault caught. CI misses the 20 minutes on 8 cores by 27 s and meets the 60 minutes on 2 cores with 5 min 8 s to spare. No `make state-cost` run was made on this boot, so the machine's speed against the earlier tables is not known. The row `zarso:budget:ci_time` gives both and stays listed for the 8-core miss.

## Trim

We ran `make trim` on commit b4c2f86 on the 8-core machine with nothing else running. It made 236 ngspice runs in 13 min 48 s. They used 87.5 core-minutes, the user and system time of trim's ngspice processes, and `time` gave 88.7 for the whole target with its extraction. Of the runs, 26 were state runs, about 32 core-minutes at today's price. The rest were the tone sweeps, one process a point that reads up to 33 bank codes with the pair on, and the pair's DC sweeps and tank networks of the qualifier. Three dies closed after two checks, and the two open dies used all three.

A clean clone of commit dad2c97 ran `make trim` with an empty HOME, pinned to six cores beside a CI run pinned to the other two. It wrote the same table, the same pending rows and the same report but for the report's line on the run, in 23 min 24 s and 104.2 core-minutes while the machine was shared.

With the existence bar and the two dies with typical R and C, a clean clone of commit 06ff405 ran `make trim` with an empty HOME and nothing else running. Trim made 380 ngspice runs in 21.3 minutes, of which 30 were state runs, and wrote the same table as the run in the working checkout before it. Its ngspice processes used 132.6 core-minutes. The whole command with the venv, the build and the extraction took 21 min 47 s and, by the shell's `times`, 135.9 core-minutes. The qualifier now reads the tank network with the pair on as well as off at every point, which doubles its AC runs, and seven dies take seven sets of sweeps where five did.

On the repaired layout `make trim` ran first in the working checkout with nothing else running, before commit 8e18e9c. It made the same 380 runs in 21.5 minutes, and its ngspice processes used 133.1 core-minutes. A clean clone of commit ef78b6e, whose decks carry the `rshunt` option, then ran it with an empty HOME, pinned with `taskset -c 2-7` beside a CI run pinned to the other two cores. It wrote the same table. Its ngspice processes used 150.2 core-minutes in 29.4 minutes, and the whole command took 30 min 0 s and 152.9 core-minutes by the shell's `times`. Trim runs 8 jobs, so on six cores the runs shared them.

That is over the plan's 20 to 60 core-minutes, and the row `zarso:budget:trim_cost` stays listed. Trim runs outside CI, so CI's time does not change. The first lever is the tone sweep, whose 33 codes a point could shrink to the few about the centre that the pick ever takes.

## Budget from the runs

The plan's budget table, corrected from the runs of this note. The noise and verdict rows are not built, and their figures are the plan's.

| Step | Runs | Plan, core-minutes | From the runs, core-minutes |
|---|---|---|---|
| one `state1` or `state2` run, extracted, 3.2 µs at 40 ps | 1 | 0.7 | 1.2 to 1.3 |
| spec rows (2 states at 3 corners and 40 samples, margin) | 86 state runs, 3 margin runs | 60 | 98 to 105 |
| noise (stretch, tt) | 2 | 10 | not built |
| trim table rebuilt, outside CI | 30 state runs and 350 AC and DC runs | 20 to 60 | 133.1 to 152.9 |
| verdict transients rebuilt (12 cases, schematic) | 24 short runs | 6 | not built |
| pytest, DRC, LVS and PEX, faults, builds | | 15 | 10 to 19 |

The noise and verdict rows would add about 16 core-minutes, 8 minutes on 2 cores, which CI's 2 min 9 s of room cannot take without the next lever.

## Time of one state run

The timings of this section were made on the first layout. We timed the state benches on the extracted netlist at tt with `make time-step`, which runs `python3 -m zarso.timestep`. It starts four runs at once on the 8-core machine, one process and one ngspice thread each, and reads each process's own CPU time.

| Run | Core-seconds |
|---|---|
| `state1`, 3.2 µs at 40 ps | 36.6 |
| `state2`, 3.2 µs at 40 ps | 39.0 |

A state run therefore costs 0.61 to 0.65 core-minutes against the plan's 0.7, and no lever was taken. The margin bench is cheap beside it. One margin run at tt on the extracted netlist, `python3 -m zarso.bench margin` with the tt header of `runner.tt_environment`, took 9.8 core-seconds for its DC sweep and AC run.

The whole sign-off run with the margin bench, `time signoff run signoff/dual_osc.toml` on 8 cores, made 86 state runs and 3 margin runs. Its spec check took 332 s of wall time, and the run used 41.5 core-minutes in all. pytest ran on the same machine during part of it. On a 2-core machine the spec check alone is therefore about 21 minutes.

## CI with the tail DAC

`.ci/run` on a clean clone of the sized block, with an empty HOME and nothing else running on the 8-core machine, took 20 min 52 s of wall time and 132 core-minutes. Two later runs took 22 min 51 s and 26 min 53 s, with spec checks of 1038 s and 1185 s and faults checks of 173 s and 240 s. All three miss the 20-minute budget for 8 cores, and it stays open in `signoff/pending`. The table gives the first run.

| Step | Wall time |
|---|---|
| pytest, 516 tests | 120 s |
| sign-off spec check, 86 state runs and 3 margin runs | 966 s |
| sign-off faults check, the tail_width_doubled build and hold2 | 140 s |

The spec check's 966 s over 8 cores give about 90 core-seconds a state run, against 37 to 39 on the first layout. We have not timed a state run alone on this netlist. The block has grown from 55 to 154 MOS instances, 98 of them the DAC's output, reference and dummy fingers, and we take that to be the cause. The first lever is the plan's own, fewer and wider fingers, here a DAC unit of 20 µm in place of two of 10 µm. It changes the DAC's layout and sizes and has not been tried.

## State run with the banks

We timed one `state1` and one `state2` run alone on the extracted netlist with the banks at tt, at the tt die's codes, with nothing else running on the 8-core machine. Each was `python3 -m zarso.bench stateN` in the environment of `runner.tt_environment`, on the netlist that `signoff extract --out build/x_log --to build/x signoff/dual_osc.toml` wrote, and its time is the CPU time of its child processes.

| Run | Core-seconds |
|---|---|
| `state1` | 181.2 |
| `state2` | 165.1 |

A state run now costs about 2.9 core-minutes, four to five times the first layout and twice the estimate for the block without the banks. The banks add 64 MOS instances, 124 MIM units and the XA and XB nodes of each bit, and we take these to be the cause, which has not been tested apart. The sign-off spec check on this netlist (`signoff run signoff/dual_osc.toml --only spec`) took 2015 s of wall time on 8 cores while a sizing run shared the machine, and 1817 s in a second run while pytest shared it. Fewer and wider fingers in the DAC and in the banks' switches are the levers, and they are left to the repair of the state run's cost.

## CI with the trim banks

`.ci/run` on a clean clone of the block with its trim banks, with an empty HOME on the 8-core machine, took 32 min 10 s of wall time and 197 core-minutes. pytest (1107 tests) took 272 s, sign-off's spec check 1408 s and its faults check 221 s. It misses the 20-minute budget for 8 cores, which stays open in `signoff/pending`.

## Time step

The same `make time-step` run repeats both states at a 20 ps maximum step. The 40 ps step holds the tones within 0.25% and the swing within 1% of the 20 ps run, so the benches keep 40 ps.

| State | Max step | Tone, MHz | Swing, V | Core-seconds |
|---|---|---|---|---|
| 1 | 40 ps | 541.764 | 2.1899 | 36.6 |
| 1 | 20 ps | 542.385 | 2.1898 | 59.2 |
| 2 | 40 ps | 659.246 | 2.1995 | 39.0 |
| 2 | 20 ps | 660.355 | 2.1991 | 58.9 |

The tones differ by 0.114% and 0.168%, and the swings by 0.005% and 0.019%. The coarser step reads the tone low, as the design review found for the feasibility deck.
