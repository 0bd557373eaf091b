* Typical's settled state, read in by benches/settled.sp and
* benches/settled_top.sp, which name the nodes and give the hold nodes' 0.676 V
* as a number (the same value written as a parameter moved the step figures in
* their fourth digit). The deck sets .param rsh_ic, the shunt it starts at.
* The values are typical's: VT 0.389 V at 600 ohm and 0.4655 V at 200 ohm
* (the VT that gives the readout bench's IOUT of 392 and 832 uA at tt, read
* off the tail's IOUT against VT), taken on the line between them against
* conductance; hold nodes 0.676 V (the detector bench's PKR at tt, Vr 0.21 V).
* At other corners the loop corrects the rest within the first microsecond.
* A 1 ns differential current kick across the tank at 0.2 ns starts the
* oscillation.
.param vt_ic = {0.389 + 22.95*(1/rsh_ic - 1/600)}
Ikick tp tn PULSE(0 200u 0.2n 0.1n 0.1n 1n 1)
