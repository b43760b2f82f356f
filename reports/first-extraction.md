# First extraction of dual_osc

We ran the extracted netlist of the first layout in both states at tt, with the bench's inductors (Q = 12 at 600 MHz), IBIAS at 125 µA and the other tank shorted until 1.0 µs. Figures are taken over 1.6 to 1.8 µs, after release. This is a plain ngspice deck, not the state bench, which is not built yet.

The run is `signoff extract signoff/dual_osc.toml` followed by `ngspice -b reports/first-extraction/tones.spice` from the project's root. It was made on the first version of the block, whose nine pins the deck instantiates, so it no longer runs on the present netlist.

| State | Held tone | Differential swing, peak | Supply current |
|---|---|---|---|
| 1 | 541.8 MHz | 2.18 V | 1.57 mA |
| 2 | 659.2 MHz | 2.20 V | 1.57 mA |

## Capacitor sizes

The first layout used MIM units of 19.1 µm (tank 1) and 17.4 µm (tank 2), sized on the schematic, and the same deck gave 526.0 and 638.1 MHz. Magic's extraction adds about 0.42 fF per µm of capm edge between the plates on top of the kit model, which is 4 to 5% of each tank. We shrank the units to 18.45 µm and 16.75 µm in both the schematic and the layout, which brought the tones to the figures above.

Both states held to the end of the run, but the deck has no kick on the victim tank, so it says nothing about hold margin.
