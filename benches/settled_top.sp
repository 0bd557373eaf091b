* Start near the settled state, as benches/settled.sp, for a deck that wires
* the four blocks itself (nodes vt, pkm, pkr at its top level). The deck sets
* .param rsh_ic, the shunt it starts at.
.param vt_ic = {0.396 + 24.3*(1/rsh_ic - 1/600)}
.ic v(vt)={vt_ic} v(pkm)=0.701 v(pkr)=0.701
Ikick tp tn PULSE(0 200u 0.2n 0.1n 0.1n 1n 1)
