Habiq offset: readout at 400 ohm for 2 us, one mismatch sample a run
* Figure (benches/post/meas.py offset): vamp_mv, the settled amplitude over
* the last 0.5 us; its sigma over the samples is the offset row.
.include $ROOT/cells/habiq_bias.sp
.include $ROOT/cells/habiq_core.sp
.include $ROOT/cells/habiq_ea.sp
.include $ROOT/cells/habiq.sp
.include $ROOT/coil/coil_ladder.sp
.include $ROOT/benches/fixture.sp
Ven en_src 0 {vdd}
Vgsh gsh 0 {1/400}
xdut vdd 0 en tp tn iout habiq
.param rsh_ic=400
.include $ROOT/benches/settled.sp
.control
set num_threads=1
save v(tp) v(tn)
tran 10p 2u 0 20p
let vd = v(tp) - v(tn)
set wr_singlescale
set wr_vecnames
wrdata offset.txt vd
.endc
.end
