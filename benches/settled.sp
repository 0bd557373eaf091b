* Start near the settled state (architecture.md, section 5), read in by the
* readout, step and offset decks after their DUT (instance xdut). The deck sets
* .param rsh_ic, the shunt it starts at; the values are in
* benches/settled_values.sp.
.include $ROOT/benches/settled_values.sp
.ic v(xdut.vt)={vt_ic} v(xdut.pkm)=0.676 v(xdut.pkr)=0.676
