# Theory of state hold

`zarso/theory.py` re-derives the stability conditions of Analysis and Measurement of the Stability of Dual-Resonator Oscillators, Section II, eqs. 8 to 12, in sympy, and gives the two state margins as numeric functions. The margin step of ZARSO uses these forms.

## Model

We follow the paper's Fig. 1b. The running tank is the aggressor. Until the victim has grown, the aggressor is taken as a sinusoid of constant amplitude A1 at ω1. The victim is a parallel tank C2, L2, R2 at ω2 = 1/√(L2 C2). The pair is a current source f(v) = k1 v + k3 v³ into the series tanks, so that k1 > 0 is the magnitude of the negative conductance and k3 < 0 limits the swing. The node equation of the victim, differentiated once, is eq. 6 of the paper.

$$C_2 \ddot v_2 + \frac{\dot v_2}{R_2} + \frac{v_2}{L_2} = \frac{d}{dt} f(v), \qquad v = v_2 + A_1 \sin(\omega_1 t)$$

The same equation with tank 1's values and no other tone describes the aggressor alone, which sets A1.

## Derivation

We use Krylov-Bogoliubov averaging at first order. The victim is written with a slowly varying amplitude and phase.

$$v_2 = a\cos\psi, \quad \dot v_2 = -a\,\omega_2 \sin\psi, \quad \psi = \omega_2 t + \varphi, \quad \theta = \omega_1 t$$

With the constraint $\dot a\cos\psi - a\dot\varphi\sin\psi = 0$, eq. 6 becomes two exact first-order equations, in which F holds the pair's term and the victim's loss.

$$\dot a = -\frac{F \sin\psi}{C_2\,\omega_2}, \qquad a\,\dot\varphi = -\frac{F\cos\psi}{C_2\,\omega_2}, \qquad F = f'(v)\,\dot v - \frac{\dot v_2}{R_2}$$

Both right sides are averaged over θ and ψ as independent angles on the torus. This is valid when no product of the cubic that contains the aggressor falls on the victim tone. The products of f(v) are listed below, with s = A1 sin θ.

| Term of f(v) | Tones |
|---|---|
| v2, v2³ | ω2, 3ω2 |
| s, s³ | ω1, 3ω1 |
| s v2² | ω1, ω1 ± 2ω2 |
| s² v2 | ω2, 2ω1 ± ω2 |

At 540 and 660 MHz the aggressor products lie at 540, 1620, 1860, 780, 1740 and 420 MHz, and none is 660 MHz. The ratio is 9/11 exactly, so no product of order 3 or lower is resonant. The mean gives the amplitude equation, whose bracket is that of eq. 8, and a constant phase.

$$\dot a = \frac{a}{2C_2}\left(k_1 + \tfrac34 k_3 a^2 + \tfrac32 k_3 A_1^2 - \frac1{R_2}\right), \qquad \dot\varphi = 0$$

A victim small enough that its own cubic term is negligible grows at the rate σ, which gives eq. 9.

$$\sigma = -\frac{\lambda}{2C_2}, \qquad \lambda = \frac1{R_2} - \tfrac32 k_3 A_1^2 - k_1$$

The aggressor alone follows the same amplitude equation with A1 = 0, R1 and C1. Its limit cycle and the slope there are as follows.

$$\tfrac34 k_3 A_1^2 = \frac1{R_1} - k_1 \;\Rightarrow\; \tfrac32 k_3 A_1^2 = \frac2{R_1} - 2k_1, \qquad \left.\frac{\partial \dot a_1}{\partial a_1}\right|_{A_1} = \frac{1/R_1 - k_1}{C_1}$$

The cycle is stable only when k1 > 1/R1, which is the start condition. A1² = 4(1/R1 − k1)/(3k3) is then positive only with k3 < 0. Substituting the limit cycle into eq. 9 gives the margin of state 1, and exchanging the tanks gives that of state 2.

$$\lambda_1 = k_1 + \frac1{R_2} - \frac2{R_1}, \qquad \lambda_2 = k_1 + \frac1{R_1} - \frac2{R_2}$$

A state holds when its margin is positive, that is when k1 > 2/R1 − 1/R2 for state 1. More negative conductance therefore holds a state better, because a larger aggressor compresses the gain that the victim sees.

### Checks

`tests/test_theory.py` asserts the following, each symbolic result as a sympy difference that simplifies to zero.

- The averaged amplitude equation, the zero phase rate, σ and λ are as written above.
- The mixing products are those of the table, none of them falls on the victim tone at 540 and 660 MHz, and the check does find a product when one is placed there (3ω1 = ω2 and ω1 = ω2).
- The limit-cycle term is 2/R1 − 2k1, and the slope at the cycle is (1/R1 − k1)/C1. A started cycle with k3 < 0 is real and stable, with k3 > 0 it is not real, and an unstarted cycle is unstable.
- The two margins are λ1 and λ2, and the printed eq. 11 and eq. 12, written as margins, are exactly their negatives.
- `numeric_margins(3 mS, 1000 Ω, 1500 Ω)` gives 1.6667 mS and 2.6667 mS, as by hand.
- The printed eq. 10 adds a conductance to a resistance, and at k1 = 3 mS and R1 = 1 kΩ it gives −666.7 where the derived form gives −4 mS.
- Eq. 6 integrated with scipy's `solve_ivp` (DOP853, fixed tolerances, a 0.5 maximum step over a fixed span and a cap on evaluations) grows or decays at −λ/(2C2) within 10%.

The integrated check uses normalised units with C2 = L2 = 1, ω2 = 1, ω1 = 9/11, A1 = 1, k3 = −0.004 and 1/R2 = 0.01. It runs 10 windows of 22π, each holding 11 victim and 9 aggressor periods, so that every mixing product is orthogonal to the victim tone over a window. The victim's component at ω2 is taken in each window and its logarithm fitted with a line. With k1 = 0.008 the predicted rate is −0.004 and the fit gave −0.004001. With k1 = 0.024 the predicted rate is +0.004 and the fit gave +0.003995.

We ran `build/venv/bin/python -m pytest tests/test_theory.py`, and all 16 tests passed in about 4 s. `python3 -m zarso.theory` prints the derived equations and the mixing products, and exits non-zero if a product falls on 660 MHz.

## Where the printed paper differs

We checked each of the following against the printed text of Section II and of eq. 13.

- Eq. 7 prints $\dot v_2 = A_2\cos(\omega_2 t)$ without the factor ω2. Eq. 8 carries the factor ω2, as the derivation does.
- Eq. 10 prints 2/k1 where the limit cycle gives 2k1. The printed form adds a resistance to a conductance.
- The text says "Substituting Eqn. (9) into Eqn. (8)", where eq. 10 is substituted into eq. 9 to reach eq. 11.
- Eq. 11 prints 2/R1 − 1/R2 > gm, and the substitution gives k1 > 2/R1 − 1/R2, the reverse direction. Eq. 12 is reversed in the same way. The substitution is algebraic and gives this direction whatever the sign of k3, and k3 < 0 is what makes the limit cycle real once the oscillator has started.
- The text after eq. 11 and Section III follow the printed direction. They advise a smaller gm and a smaller R1 for a state to hold, where the derived margin falls with both.
- Eq. 13 prints "−0.79 mmho > 0" for the first chip and "+0.74 mmho < 0" for the second, and both inequalities are false as written. The values agree with the text, which says the condition of eq. 9 is met only on the second chip, and with the measured loss of the upper state on the first chip. We read −0.79 mS as the failed condition and +0.74 mS as the met one.

## Forms ZARSO uses

The derivation holds only for an aggressor that exists and has started, so these checks come first. The state exists when the series network has a zero-phase point near the tone, and it starts when k1 is above the tank's conductance there. The fitted k3 must be negative. A state that fails a check is predicted as such, and no margin is given for it.

The margins are the derived forms, with each resistance taken at its own tone. A state is predicted to hold when its margin is positive. How the margin bench finds k1, k3 and the resistances on the block is in the bench notes.

| Function | Paper's condition | Form |
|---|---|---|
| `margin_state1` | eq. 11 | k1 + 1/R2(ω2) − 2/R1(ω1) |
| `margin_state2` | eq. 12 | k1 + 1/R1(ω1) − 2/R2(ω2) |

`theory.numeric_margins(k1, R1, R2)` returns both, in siemens from k1 in siemens and the two resistances in ohms, and accepts numpy arrays. `theory.printed_forms()` holds eqs. 10 to 12 as printed, so that a study can report both.

## Second simulation

We set the margins of the margin bench beside the victim's decay in a transient, at tt on the extracted netlist. `make margin-study` runs `python3 -m zarso.growth compare`, which runs the margin bench and then each state bench with a 20 mV kick on the victim. The victim's tone component is read in windows of 12 victim periods, stepped by an eighth of a window, from 11 to 200 ns after release, and a line is fitted to its logarithm. Windows under 4 times the victim's floor before release, or over 5% of the aggressor, are left out. The decay rate σ gives the net conductance that damps the victim as −2Cσ, where C tunes 27 nH to the victim's nominal tone (2.154 pF at 660 MHz and 3.217 pF at 540 MHz). The two must agree in sign and within a factor of 1.5.

The table below was made on the first version of the block, with the fixed 12:1 tail mirror. On the sized block the study gives no rate. In both states the victim falls to the reading's floor within 5 windows after release, where the fit needs 6, and `make margin-study` stops with that message. The comparison is therefore open for the sized block, as `signoff/pending` records.

| State | Eq. 9 margin, mS | Transient swing, V | Margin averaged at that swing, mS | Victim rate, 1/s | Net conductance, mS | Agree |
|---|---|---|---|---|---|---|
| 1 | 0.262 | 2.190 | 0.302 | −1.108e8 | 0.477 | no |
| 2 | 0.983 | 2.199 | 0.630 | −1.035e8 | 0.666 | yes |

Both agree in sign, so both predictions say held, as the transients do. State 2 lies within the factor (1.48). State 1 does not, since the transient damps the victim 1.82 times more than eq. 9 predicts. We record this as a finding and keep the derived form, which errs on the safe side for state 1.

The fourth column takes the exact mean slope of the swept pair over one cycle at the transient's swing, in place of the cubic and eq. 10. It shows where each difference lies.

- In state 2 the error is the aggressor's amplitude. Eq. 10 predicts 2.59 V where the transient settles at 2.20 V, and at the transient's swing the averaged margin agrees with the transient within 6%.
- In state 1 neither the fit nor the amplitude explains it, because the averaged margin stays at 0.302 mS. The model takes the aggressor as a voltage source, while at 660 MHz tank 1 is a capacitive reactance of about 240 Ω in series with the victim, by hand for 27 nH tuned to 545 MHz. We have not split this remaining part further.

Rates do not depend on the kick. Kicks of 0, 20 and 60 mV gave rates within 0.2% in state 1 and 0.7% in state 2, with `python3 -m zarso.growth N --kick-mv K`. Opening the switch leaves 30 to 45 mV on the victim by the first fit window, far more than the kick, so the fit reads the release's own disturbance in state 1.

## Predicted swing and start-up against the transient

Trim takes a die's code from the predicted swing and start-up, and the swing bar of 1.1 V guards the 1.0 V row by only 10%. We therefore set the prediction beside the state bench's transient. `python3 -m zarso.swing_study` applies the sizes file to the schematic netlist and runs sizing's pair and tank benches at all five points of each corner die (tt, ss and ff). It takes each die's lowest qualifying code and its binding point, and runs both state benches there with the die's models at that temperature and supply. The predicted swing must lie within 9% of the transient's, and the study exits non-zero when one does not. A die on which no code qualifies is run at the top code, marked (top). The study runs in about 4 minutes on 2 cores, and its runs are kept under `build/swing_study`.

We ran it on the committed sizes, `n8_p4_r2_u4_i60` with the smaller shorting switch and the bench shorts in the tank bench.

| Die | Point | Code | State | Predicted swing, V | Transient swing, V | Ratio | Predicted start-up, us | Transient start-up, us | Within 9% |
|---|---|---|---|---|---|---|---|---|---|
| tt | 85 C and 3 V | 4 | 1 | 1.815 | 1.931 | 0.939 | 0.036 | 0.060 | yes |
| tt | 85 C and 3 V | 4 | 2 | 1.816 | 1.750 | 1.038 | 0.027 | 0.067 | yes |
| ss | 85 C and 3 V | 6 | 1 | 1.687 | 1.831 | 0.921 | 0.042 | 0.071 | yes |
| ss | 85 C and 3 V | 6 | 2 | 1.769 | 1.748 | 1.012 | 0.032 | 0.086 | yes |
| ff | 85 C and 3 V | 3 | 1 | 2.053 | 2.108 | 0.974 | 0.030 | 0.047 | yes |
| ff | 85 C and 3 V | 3 | 2 | 1.949 | 1.787 | 1.091 | 0.023 | 0.051 | no |

Five of the six swings lie within 9%. The ff die's state 2 does not, predicted 9.1% above the transient, which is the unsafe side of trim's swing bar. Its code is set by the margin, and its swing of 1.79 V is far above the bar, so no code of this block changes. The miss stays open in `signoff/pending` until the predictor is mended as proposed below. The predicted start-up is 1.6 to 2.7 times shorter than the transient's, the larger factors in state 2. This errs on the unsafe side too, but every transient starts within 0.09 us against the bar of 0.8 us. We have not split this difference further.

### Where the difference lies

The study prints a second table for each run. It gives the swing that the DC I-V would give at the transient's own tone, and the pair's conductance when the pair bench drives a sine of the transient's tone and swing across TA and TB. The driven run lasts 300 ns and is read in phase with the drive over whole periods of its last 100 ns.

| Die | State | Zero-phase point, MHz | Transient tone, MHz | Swing at the transient's tone, V | Its ratio | Pair conductance from DC, mS | Driven, mS | Driven over DC |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 560.06 | 554.53 | 1.897 | 0.982 | 0.894 | 0.916 | 1.025 |
| tt | 2 | 681.76 | 675.11 | 1.606 | 0.918 | 0.985 | 1.034 | 1.049 |
| ss | 1 | 525.77 | 521.84 | 1.752 | 0.957 | 0.975 | 1.023 | 1.048 |
| ss | 2 | 639.75 | 634.29 | 1.595 | 0.913 | 1.020 | 1.079 | 1.058 |
| ff | 1 | 598.37 | 589.80 | 2.163 | 1.026 | 0.827 | 0.805 | 0.974 |
| ff | 2 | 728.47 | 719.80 | 1.668 | 0.934 | 0.979 | 1.010 | 1.031 |

Two effects act, and they act against each other in state 2.

- The tank bench runs with the pair off, so the pair's own capacitance pulls the running tone 0.7 to 1.4% below the zero-phase point. Below that point the series network's conductance falls in state 1 and rises in state 2. At the running tone alone, the DC I-V would give state 2 swings 6.6 to 8.7% under the transient.
- The pair driven at the tone conducts up to 6% more than the DC describing function says, so the DC I-V mostly understates the swing. The ff die's state 1 is the exception, at 2.6% less.

In state 2 the two partly cancel, within 4% at tt and ss and 9.1% at ff, where the tone moves most. In state 1 the prediction lies 3 to 8% low.

### Near the swing bar

`python3 -m zarso.swing_study --code 1 --folder build/swing_study_code1` runs every die at code 1 instead, marked (set). We ran it on the sizes of the first sizing run, `n8_p4_r2_u4_i60` with the shorting switch at twice its present width, where the ss die's predictions of 1.081 and 1.113 V lie on either side of the swing bar. It was not repeated on the committed sizes.

| Die | Point | Code | State | Predicted swing, V | Transient swing, V | Ratio | Predicted start-up, us | Transient start-up, us | Within 9% |
|---|---|---|---|---|---|---|---|---|---|
| tt | 85 C and 3 V | 1 (set) | 1 | 1.370 | 1.537 | 0.891 | 0.046 | 0.054 | no |
| tt | 85 C and 3 V | 1 (set) | 2 | 1.338 | 1.429 | 0.936 | 0.027 | 0.047 | yes |
| ss | 85 C and 3 V | 1 (set) | 1 | 1.081 | 1.251 | 0.864 | 0.056 | 0.065 | no |
| ss | 85 C and 3 V | 1 (set) | 2 | 1.113 | 1.252 | 0.889 | 0.033 | 0.059 | no |
| ff | 85 C and 3 V | 1 (set) | 1 | 1.705 | 1.816 | 0.939 | 0.040 | 0.049 | yes |
| ff | 85 C and 3 V | 1 (set) | 2 | 1.571 | 1.558 | 1.008 | 0.022 | 0.037 | yes |

| Die | State | Zero-phase point, MHz | Transient tone, MHz | Swing at the transient's tone, V | Its ratio | Pair conductance from DC, mS | Driven, mS | Driven over DC |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 557.86 | 555.04 | 1.406 | 0.914 | 0.858 | 0.943 | 1.099 |
| tt | 2 | 677.51 | 672.78 | 1.217 | 0.852 | 0.918 | 1.016 | 1.106 |
| ss | 1 | 523.87 | 522.54 | 1.098 | 0.877 | 0.933 | 1.053 | 1.129 |
| ss | 2 | 636.02 | 630.43 | 1.039 | 0.829 | 0.932 | 1.060 | 1.136 |
| ff | 1 | 595.84 | 589.90 | 1.778 | 0.979 | 0.803 | 0.828 | 1.032 |
| ff | 2 | 723.60 | 716.57 | 1.372 | 0.881 | 0.931 | 0.999 | 1.073 |

Three swings miss 9%, at worst by 13.6% in ss state 1. All three are low, so at the bar the predictor errs towards more tail current than the block needs. The driven excess grows to 14% at this lower tail current and is the main cause.

We looked for its source with four runs of the driven deck at ss, code 1 and the state 1 tone, edited from the decks in `build/swing_study_code1` and run outside the study. The DC describing conductance at 1.251 V is 0.933 mS.

| Driven run | Pair conductance, mS |
|---|---|
| 5 MHz | 0.944 |
| 522.54 MHz | 1.052 |
| 522.54 MHz, 20 pF from the tail node to ground | 1.089 |
| 522.54 MHz, 20 pF from each of TA and TB to ground | 1.041 |

At 5 MHz the pair follows its DC I-V within 1.2%, so the excess is dynamic. It rises with capacitance on the tail node and not with capacitance on the tank nodes. We read it as the tail node's own capacitance, of the DAC's drains and the pair's sources, carrying current at twice the tone that the DC sweep cannot see. The excess falls as the code rises, from 3 to 14% at code 1 to 0 to 7% at the codes that sizing took on those sizes.

### Mend

We made no mend. On the schematic no swing misses 9% at the codes that sizing took, and the misses at code 1 are on the conservative side. On the extracted block with the trimmed codes, trim's checks at 85 °C and 3.0 V read the predicted state 2 swing 16.2 to 26.0% above the transient at the three dies that hold it, and state 1 within 2.7% (`reports/trim.md`). That miss stays listed. A mend confined to `zarso/envelope.py` or `predict_state` cannot reach the cause either, because the DC sweep and the tank network of `sizing.run_point` hold neither the pair's capacitance nor its dynamic conductance. Moving the load to the running tone alone would make it worse, taking state 2 at code 1 to 0.83 to 0.88 of the transient.

We propose two additions to `sizing.run_point`, which must come together.

- An AC run of the pair bench with EN high, whose susceptance moves the load from the zero-phase point to the running tone.
- A driven pair run at the zero-phase tone for each code, whose ratio to the DC describing conductance scales the describing function.

As a check, we took the running tone and the driven ratio from the study's own runs and solved the DC I-V, scaled by that ratio, against the load at that tone. All twelve swings of both tables then lie within 5% of the transient, from 0.952 to 1.013. This check uses the transient's tone and swing, so it shows that the two effects account for the difference but is not itself a prediction.

### Start-up at the cold corner

The binding point of every die is 85 °C and 3.0 V, where the margin sets the code, so the study above never looks at the cold corner. There the bench's start-up figure has a trap. It is timed to 90% of the swing settled after release, so a state whose swing before release is less than 90% of the swing after it reads the release time or later, however fast it started.

On the first sizes, with the shorting switch at twice its present width, sign-off's state 1 at ff_cold read a start-up of 1.00044 µs against the 1.0 µs row. The swing was 2.43 V before release and 2.758 V after it, a ratio of 0.881. The same run on the schematic netlist at the ff die, −40 °C and 3.6 V, code 2, read 1.0006 µs with swings of 2.528 and 2.890 V (0.875). For that point the predictor gave 2.788 and 3.070 V (0.908) and so a start-up of 0.051 µs. The predictor thus put the swing ratio 3.8% too high, on the wrong side of 0.9, and missed the failure. Raising the tail code did not help until code 12, where the swing nears the supply (0.874 at code 4, 0.892 at code 9 and 0.921 at code 12, extracted).

Before release the closed switch's on-resistance lies in series with the running tank. A smaller switch therefore raises the load's resistance before release towards the series network's after it. On the schematic at the ff die, −40 °C and 3.6 V, code 2, the ratio was 0.919 with the switch at half its width and 0.956 at a quarter, where state 1 started in 0.039 µs and every run held. We took the quarter, an n device of 5 µm and a p device of 10 µm, one finger each, and sized the block again. The predictor's error in this ratio is not mended and stays a listed miss.

With the trim banks drawn, the quarter switch failed the other way. Its on-resistance left tank 1 shorted so weakly that tank 1 still set the tone before release, and sign-off's state 2 at ss_hot did not hold. The switch is now at half its first width, 10 and 20 µm. In sign-off's spec checks on the version with the banks (`signoff run signoff/dual_osc.toml --only spec`), state 1 at ff_cold started in 0.052 µs and state 2 at ss_hot held the whole window.


## The 660 MHz state at 85 °C

Trim's transient checks lost state 2 at 85 °C and 3.0 V at the ff die with low R and C and at the ss die with low R and C, the two dies whose banks sit at codes 21 to 25. We looked for the mechanism before changing the block.

### One element at a time

`python3 -m zarso.hold_study --jobs 7` copies the extracted netlist into `build/hold_study`, changes one element in each copy, and runs the state 2 bench and the tank bench with the pair off and on at the ff die with low R and C, 85 °C and 3.0 V, codes 6 25 21. The product netlist is never edited. The zero-phase point is that of the series network with the pair on at the tail code, and the existence margin is defined below.

| Change | Hold, µs | Tone, MHz | Held | Tank 2 alone, MHz | Zero-phase point, pair off, MHz | Pair on, MHz | Existence margin |
|---|---|---|---|---|---|---|---|
| none, the extracted block as drawn | 0.061 | 537.04 | no | 687.34 | 680.35 | 647.90 | 1.008 (window) |
| closed bank switches replaced by 1 mΩ | 2.200 | 673.97 | yes | 694.39 | 689.46 | 675.71 | 1.233 (window) |
| pull devices of the open bits four times longer | 0.050 | 536.23 | no | 686.01 | 679.05 | 643.48 | 1.001 (window) |
| 100 fF added across TA and TB | 0.000 | 523.78 | no | 670.71 | 661.30 | none | 0.910 (window) |
| 100 fF taken from TA and TB | 2.200 | 675.50 | yes | 705.26 | 698.87 | 676.35 | 1.240 (window) |
| 10 pF from the tail node to VSS | 0.027 | 536.48 | no | 687.29 | 680.30 | 648.09 | 1.022 (window) |
| tank 2's inductor loss times 0.8, Q up by a quarter | 2.200 | 662.29 | yes | 688.37 | 685.27 | 661.61 | 1.102 (start) |

The pulls were lengthened four times and not ten, since the kit's ff models have no bin for a 0.5 µm wide pfet 40 µm long. The 1 mΩ copy removes the closed switches' capacitance as well as their on-resistance.

Every copy that held ran with its zero-phase point at 661 MHz or above, and every copy that lost it had its point at 648 MHz or below, or none. The pulls and the tail node do not matter. The closed switches, the capacitance across TA and TB and the inductor's Q each move the point by 14 to 28 MHz.

The state is lost because it runs too close to the point where it stops existing. At 660 MHz tank 1 is a capacitive reactance of about 226 Ω, which tank 2 must cancel with inductive reactance below its own resonance, and the pair's loading with the pair on adds to what tank 2 must supply. The tank bench shows the size of that loading. At codes 6 25 21 tank 2 alone resonates at 687.3 MHz, the series network with the pair off has its zero-phase point at 680.4 MHz and with the pair on at 647.9 MHz. Tank 2 then runs 5.7% below its resonance, near the top of its inductive reactance, where a little more loss moves the point down fast and then removes it.

### Existence margin

`existence.existence_margin` gives the factor by which the running tank's parallel resistance can fall before the state stops existing or starting. The extra conductance (F − 1)/R is put across the running tank, and the series network with the pair's admittance across it must keep a zero-phase point within 3% of the window's centre, with k1 above the network's conductance there. F is bisected on a log scale between 1/16 and 16, 40 times, from a factor of one in the direction that the state at one points. The bound that stops the state is reported with the factor.

On the block the window is centred on the state's tone, 540 or 660 MHz, and not on the running tank's own resonance, because the pair holds the zero-phase point 2.7 to 6.2% below that resonance in the copies above. An earlier run of the same study with the window on the resonance read 0.704 for the copy with 100 fF taken off and 0.854 for the one with the better inductor, which would call both states that cannot exist, though both held. `existence.state_margins` takes only the pair's susceptance from the AC run with the pair on, so that trim can judge every tail code with its own k1 from the pair's DC fit.

We compared the function with a bisection on the closed-form impedance of two ideal parallel tanks with 27 nH inductors, tank 1 at 540 MHz and 989 Ω and tank 2 at 660 MHz, with the same 3% window (`tests/test_existence.py`). The closed form puts the window's edge at R2 = 728.4 Ω, where the zero-phase point reaches 640.2 MHz, and the function's factor from 1480 Ω agrees with it within 1%. The design review and the architecture give about 680 Ω for this edge. Our closed form puts the zero at 635.2 MHz there, 3.8% under 660 MHz, and finds it vanishing between 630 and 640 Ω. We take 728 Ω as the edge for two ideal tanks.

### Mend attempts

`python3 -m zarso.hold_study --attempts --jobs 6` makes study copies of the block with one design change each, and reads the series network with the pair on and off at every bank 2 code from 8 to 31 with trim's tone deck, at the ff die with low R and C, bank 1 at 25, at both ends of the range. The table gives the bank 2 code whose least existence margin over the two points is largest. Only AC runs are made, 32 ngspice processes in all, and k1 is the pair's small-signal conductance read from the same two runs.

| Change | Tail | Bank 2 | Tone at 85 °C, 3.0 V, MHz | Existence | k1, mS | Tone at −40 °C, 3.6 V, MHz | Existence | k1, mS |
|---|---|---|---|---|---|---|---|---|
| none, the extracted block as drawn | 6 | 18 | 663.24 | 1.053 (start) | 2.77 | 677.69 | 1.283 (window) | 3.83 |
| bank 2 switches twice as wide | 6 | 17 | 665.85 | 1.068 (start) | 2.78 | 678.96 | 1.291 (window) | 3.84 |
| bank 2 switches half as wide | 6 | 18 | 661.66 | 1.035 (start) | 2.77 | 678.15 | 1.270 (window) | 3.83 |
| pair devices three quarters as wide | 6 | 20 | 661.48 | 1.037 (start) | 2.19 | 676.87 | 1.315 (window) | 3.06 |
| pair devices one and a half times as wide | 6 | 15 | 662.84 | 1.030 (window) | 3.70 | 678.56 | 1.230 (window) | 5.14 |
| n pair one and a half times as wide, p pair half as wide | 6 | 18 | 660.37 | 1.035 (window) | 2.85 | 678.64 | 1.292 (window) | 4.19 |
| n pair half as wide, p pair one and a half times as wide | 6 | 18 | 663.81 | 1.042 (start) | 2.32 | 677.76 | 1.290 (window) | 3.13 |
| tail code 15 | 15 | 17 | 663.89 | 1.062 (window) | 3.07 | 679.07 | 1.285 (window) | 4.34 |

No change reaches 1.25 at 85 °C. The best, 1.068 with the wider switches, comes at a code whose cold tone lies 2.9% above 660 MHz. We read the switch results as the lower on-resistance and the added switch capacitance nearly cancelling. A smaller pair puts the best code two steps higher at about the same tones, since its loading moves the zero-phase point up, but k1 falls with it, to 2.19 from 2.77 mS, and the start bound takes over. A larger pair does the reverse. The tail code barely moves k1 at 85 °C and 3.0 V, from 2.77 to 3.07 mS between codes 6 and 15.

By hand from the closed form's edge, a tank 2 of about 1.2 kΩ at 85 °C, the 1.48 kΩ of 27 °C with the copper's coefficient, would have a factor near 1.65. The block's own loading takes it to about 1.05, and none of the block's own sizes that we tried raises it by more than 0.015. The inductors are bench elements and fixed. We therefore keep the block as drawn, and trim lists every die whose existence margin is under 1.25, which is every die at 85 °C (`reports/trim.md`). The rows `zarso:study:state2_hot` and the trim rows stay in `signoff/pending` with these figures.

### Trim with the existence margin

Trim now reads both existence margins at every qualification point, with the pair's susceptance from an AC run with the pair on at the candidate tail code, and counts a factor under 1.25 as a missed bar. It runs each state bench at the point where that state is weakest, the least existence margin first. A state that the bench loses where the margin predicted a hold and the state exists at its own loss (a factor of at least one) is a predictor miss, named in `reports/trim.md` and in `signoff/pending`.

In `make trim` on the drawn block, the ff die with low R and C lost state 2 in all three checks, at codes 4 24 23, 5 24 21 and 6 25 21, with existence margins of 0.972, 0.997 and 1.008 at 85 °C and 3.0 V. The last is a predictor miss. The ss die with low R and C had no zero-phase point near 660 MHz at 85 °C in either of its checks (0.972 and 0.970), so the margin predicted correctly that the state cannot exist there. The five other dies held state 2 at 85 °C with existence margins of 1.034 to 1.058, and in the held checks the state 2 tone lay 0.43 to 0.69% above the AC prediction.

In the same run the predicted state 2 swing lay 14.1 to 31.4% above the transient at the held checks, and state 1 within −3.1 to +1.8%. The swing prediction row stays open with these figures.

`make trim` on the repaired layout, committed as 8e18e9c and run again on a clean clone of commit ef78b6e, moved the ff die with low R and C to codes 6 23 22. It lost state 2 at 85 °C and 3.0 V in all three checks, at 4 24 23, 5 24 21 and 6 23 22, and at each the AC prediction found no zero-phase point near 660 MHz, so no predictor miss was counted. Its existence margin at the written codes is 0.963. The ss die with low R and C again had none in either check. The five other dies held state 2 at 85 °C with existence margins of 1.033 to 1.056 at their written codes, the state 2 tone 0.46 to 0.75% above the AC prediction, and the predicted state 2 swing 14.0 to 29.9% above the transient. State 1 lay within −3.1 to +2.2%. The clean clone's decks carry ngspice's `rshunt` option (`docs/benches.md`), which moved the predicted figures in the third place and no code. There the ss die with typical R and C reads a state 2 existence margin just under 1.25 at −40 °C and 3.0 V, printed as 1.250, and that point joins its misses.
