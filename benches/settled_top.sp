* Start near the settled state, as benches/settled.sp, for a deck that wires
* the four blocks itself (nodes vt, pkm, pkr at its top level). The deck sets
* .param rsh_ic, the shunt it starts at.
.include $ROOT/benches/settled_values.sp
.ic v(vt)={vt_ic} v(pkm)=0.676 v(pkr)=0.676
