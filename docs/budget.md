# Simulation budget

## Device count

The extracted netlist of the block with its trim banks, written by `signoff extract signoff/dual_osc.toml`, has 349 device instances and 409 parasitic capacitors. The sized block without the banks had 161 and 164, and the first layout 62 and 59.

| Device | Instances | Without the banks |
|---|---|---|
| nfet_g5v0d10v5 | 179 | 135 |
| pfet_g5v0d10v5 | 39 | 19 |
| cap_mim_m3_1 | 131 | 7 |

The pairs have 8 n fingers and 4 p fingers a device. The DAC's 92 output fingers, 2 reference fingers and 4 dummies are the largest group, and its 16 code-switch devices and 4 enable devices add the rest. The banks add 24 switch fingers and 40 pull devices, and 124 MIM units with the fixed parts in 7 more. Each finger and each MIM unit is one instance.

## Time of one state run

The timings of this section were made on the first layout. We timed the state benches on the extracted netlist at tt with `make time-step`, which runs `python3 -m zarso.timestep`. It starts four runs at once on the 8-core machine, one process and one ngspice thread each, and reads each process's own CPU time.

| Run | Core-seconds |
|---|---|
| `state1`, 3.2 µs at 40 ps | 36.6 |
| `state2`, 3.2 µs at 40 ps | 39.0 |

A state run therefore costs 0.61 to 0.65 core-minutes against the plan's 0.7, and no lever was taken. The margin bench is cheap beside it. One margin run at tt on the extracted netlist, `python3 -m zarso.bench margin` with the tt header of `bench.tt_environment`, took 9.8 core-seconds for its DC sweep and AC run.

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

We timed one `state1` and one `state2` run alone on the extracted netlist with the banks at tt, at the tt die's codes, with nothing else running on the 8-core machine. Each was `python3 -m zarso.bench stateN` in the environment of `bench.tt_environment`, on the netlist that `signoff extract --out build/x_log --to build/x signoff/dual_osc.toml` wrote, and its time is the CPU time of its child processes.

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
