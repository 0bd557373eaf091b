* Typical's settled state, read in by benches/settled.sp and
* benches/settled_top.sp, which name the nodes and give the hold nodes' 0.701 V
* as a number (the same value written as a parameter moved the step figures in
* their fourth digit). The deck sets .param rsh_ic, the shunt it starts at.
* The values are from a run of the whole circuit from its DC point at 200 and
* 600 ohm (hold nodes 0.701 V, VT 0.477 V and 0.396 V), VT taken on the line
* between them against conductance; at other corners the loop corrects the
* rest within the first microsecond. A 1 ns differential current kick across
* the tank at 0.2 ns starts the oscillation.
.param vt_ic = {0.396 + 24.3*(1/rsh_ic - 1/600)}
Ikick tp tn PULSE(0 200u 0.2n 0.1n 0.1n 1n 1)
