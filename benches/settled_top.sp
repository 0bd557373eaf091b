* Start at the corner's settled state, as benches/settled.sp, for a deck that
* wires the four blocks itself (nodes vt, pkm, pkr at its top level). The deck
* sets .param rsh_ic, the shunt it starts at, and its .control runs
* `alterparam st_temp = $temp` and `reset` before the first transient.
.include $ROOT/benches/states.sp
.ic v(vt)={vt_ic} v(pkm)={pkm_ic} v(pkr)={pkr_ic}
Ikick tp tn PULSE(0 200u 0.2n 0.1n 0.1n 1n 1)
