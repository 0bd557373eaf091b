Habiq reverse: settled at a heavy shunt, the shunt released over a ramp of tr from 1.2 us (a target leaving)
* Run outside CI by `make reverse` (benches/reverse.toml): the rate of
* conductance change that the amplitude loop follows. The shunt conductance
* falls linearly from 1/rsh_from to 1/rsh_to over tr; rsh_to = 1e9 opens it.
* Figures (benches/post/meas.py reverse): vamp_before_mv (mean cycle peak
* over the 0.5 us before the ramp), vamp_rev_peak_mv and overshoot_rev_pct
* (the highest cycle peak after the ramp starts, and its excess over
* vamp_before_mv), rate_ms_per_us (the ramp's conductance change over its
* time, both read off the record of the shunt's conductance gsh),
* and the largest device voltages of the pair and the rectifiers after the
* ramp starts (pair_*_max_v, rect_*_max_v).
.param tr=10n
.param rsh_from=200
.param rsh_to=600
.param t_ramp=1.2u
.csparam tstopc={t_ramp + tr + 1.2u}
.include $ROOT/cells/habiq_bias.sp
.include $ROOT/cells/habiq_core.sp
.include $ROOT/cells/habiq_ea.sp
.include $ROOT/cells/habiq.sp
.include $ROOT/coil/coil_ladder.sp
.include $ROOT/benches/fixture.sp
Ven en_src 0 {vdd}
Vgsh gsh 0 PWL(0 {1/rsh_from} {t_ramp} {1/rsh_from} {t_ramp + tr} {1/rsh_to})
xdut vdd 0 en tp tn iout habiq
.param rsh_ic={rsh_from}
.include $ROOT/benches/settled.sp
.control
set num_threads=1
* the corner's entry of benches/states.sp needs the temperature
alterparam st_temp = $temp
reset
save v(tp) v(tn) v(gsh) v(xdut.xcore.cs) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.pkm) v(xdut.pkr) v(xdut.vrp) v(xdut.vrn)
tran 10p $&tstopc 0 30p
let vd = v(tp) - v(tn)
let gsh = v(gsh)
.include $ROOT/benches/stress_vectors.sp
set wr_singlescale
set wr_vecnames
wrdata reverse.txt vd gsh vtp vtn vcs vgp vgn vpkm vpkr vvrp vvrn
.endc
.end
