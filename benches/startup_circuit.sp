* Start-up run, read in by benches/startup.sp and benches/startup_core.sp,
* which set .param rsh (the shunt) and .param tstop (the run's length) before
* it: the whole circuit, EN stepped at 0.1 us from the state EN low holds.
* The only bench that starts from noise: a seeded trrandom current across the
* tank, Gaussian, one value every 167 ps (a 3 GHz band), sigma from 4kTG*B
* with G the coil's 1.63 mS plus the shunt's, at 300 K.
.include $ROOT/cells/habiq_bias.sp
.include $ROOT/cells/habiq_core.sp
.include $ROOT/cells/habiq_ea.sp
.include $ROOT/cells/habiq.sp
.include $ROOT/coil/coil_ladder.sp
.include $ROOT/benches/fixture.sp
.csparam tstopc={tstop}
Ven en_src 0 PULSE(0 {vdd} 0.1u 1n 1n 1 2)
Vgsh gsh 0 {1/rsh}
Inoise tp tn dc 0 trrandom(2 167p 0 {sqrt(4*1.380649e-23*300*(1.63e-3+1/rsh)*3e9)} 0)
xdut vdd 0 en tp tn iout habiq
.control
set num_threads=1
save v(tp) v(tn) v(en) i(vsup) v(xdut.xcore.cs) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.pkm) v(xdut.pkr) v(xdut.vrp) v(xdut.vrn)
tran 10p $&tstopc 0 30p
let vd = v(tp) - v(tn)
let ven = v(en)
let idd = -i(vsup)
.include $ROOT/benches/stress_vectors.sp
set wr_singlescale
set wr_vecnames
wrdata startup.txt ven vd idd vtp vtn vcs vgp vgn vpkm vpkr vvrp vvrn
.endc
