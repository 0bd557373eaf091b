Habiq step: settled at 600 ohm, step to 200 ohm at 1 us (10 ns ramp), run to 7 us
* Figures (benches/post/meas.py step): overshoot_pct, settle_us.
.include $ROOT/cells/habiq_bias.sp
.include $ROOT/cells/habiq_core.sp
.include $ROOT/cells/habiq_ea.sp
.include $ROOT/cells/habiq.sp
.include $ROOT/coil/coil_ladder.sp
.include $ROOT/benches/fixture.sp
Ven en_src 0 {vdd}
Vgsh gsh 0 PWL(0 {1/600} 1u {1/600} 1.01u {1/200})
xdut vdd 0 en tp tn iout habiq
.param rsh_ic=600
.include $ROOT/benches/settled.sp
.control
set num_threads=1
save v(tp) v(tn)
tran 10p 7u 0 20p
let vd = v(tp) - v(tn)
set wr_singlescale
set wr_vecnames
wrdata step.txt vd
.endc
.end
