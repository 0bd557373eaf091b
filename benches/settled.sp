* Start near the settled state (architecture.md, section 5), read in by the
* readout, step and offset decks: a 1 ns differential current kick across the
* tank at 0.2 ns starts the oscillation from the DC operating point.
Ikick tp tn PULSE(0 200u 0.2n 0.1n 0.1n 1n 1)
