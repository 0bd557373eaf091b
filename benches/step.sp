Habiq step: settled at 600 ohm, step to 200 ohm at t_step (10 ns ramp), run to 3.5 us past it
* Figures (benches/post/meas.py step): overshoot_pct, settle_us and
* vamp_final_mv of the step to 200 ohm, and the largest gate-source,
* drain-source, gate-drain and gate-bulk voltages of the pair and the
* rectifiers over the run (pair_*_max_v, rect_*_max_v), against the kit's
* rating. The step back to 600 ohm (a target leaving) is benches/reverse.sp's
* (`make reverse`, outside CI, results recorded).
* The run ends 3.5 us after the step, where the step was judged before the
* step back left the bench: a settle time of up to 1.5 us keeps its 2 us of
* band hold; a later one gives no figure and fails the row, whose limit is
* 3 us (the worst settle on record is 0.69 us, ss_hot), so the run never
* passes a step it should fail. t_step is benches/post/meas.py's STEP_AT
* (tests check it).
.param t_step=1u
.param tstop=4.5u
.include $ROOT/cells/habiq_bias.sp
.include $ROOT/cells/habiq_core.sp
.include $ROOT/cells/habiq_ea.sp
.include $ROOT/cells/habiq.sp
.include $ROOT/coil/coil_ladder.sp
.include $ROOT/benches/fixture.sp
.csparam tstopc={tstop}
Ven en_src 0 {vdd}
Vgsh gsh 0 PWL(0 {1/600} {t_step} {1/600} {t_step + 10n} {1/200})
xdut vdd 0 en tp tn iout habiq
.param rsh_ic=600
.include $ROOT/benches/settled.sp
.control
set num_threads=1
save v(tp) v(tn) v(xdut.xcore.cs) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.pkm) v(xdut.pkr) v(xdut.vrp) v(xdut.vrn)
tran 10p $&tstopc 0 30p
let vd = v(tp) - v(tn)
.include $ROOT/benches/stress_vectors.sp
set wr_singlescale
set wr_vecnames
wrdata step.txt vd vtp vtn vcs vgp vgn vpkm vpkr vvrp vvrn
.endc
.end
