Habiq whole: the whole circuit at one shunt, started at a given settled state
* A run of the model bench (model/bench.py), not a row's bench: the
* transistors' readout at one shunt, to which the model is compared. The
* circuit is the one every whole-circuit bench runs (benches/fixture.sp); it
* starts where the model puts its settled state at this corner (VT, both hold
* nodes) and runs for tstop; model/bench.py judges the readout current over
* the run's last part and checks that it has settled there.
.include $ROOT/cells/habiq_bias.sp
.include $ROOT/cells/habiq_core.sp
.include $ROOT/cells/habiq_ea.sp
.include $ROOT/cells/habiq.sp
.include $ROOT/coil/coil_ladder.sp
.include $ROOT/benches/fixture.sp
.param rsh=400 vt_ic=0.42 pk_ic=0.676 tstop=1u
.csparam tstopc={tstop}
Ven en_src 0 {vdd}
Vgsh gsh 0 {1/rsh}
xdut vdd 0 en tp tn iout habiq
.ic v(xdut.vt)={vt_ic} v(xdut.pkm)={pk_ic} v(xdut.pkr)={pk_ic}
* a 1 ns differential current kick across the tank starts the oscillation
Ikick tp tn PULSE(0 200u 0.2n 0.1n 0.1n 1n 1)
.control
set num_threads=1
save v(tp) v(tn) i(vload) v(xdut.vt)
tran 10p $&tstopc 0 30p
let vd = v(tp) - v(tn)
let iout = -i(vload)
let vt = v(xdut.vt)
set wr_singlescale
set wr_vecnames
wrdata whole.txt vd iout vt
.endc
.end
