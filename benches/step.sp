Habiq step: settled at 600 ohm, step to 200 ohm at 1 us, back to 600 ohm at 4.5 us (10 ns ramps), run to 5.5 us
* Figures (benches/post/meas.py step): overshoot_pct and settle_us of the
* step to 200 ohm, judged up to 4.5 us: a settle time of up to 1.5 us keeps
* its 2 us of band hold; a later one gives no figure and fails the row, whose
* limit is 3 us (the worst settle on record is 0.69 us, ss_hot), so the run
* never passes a step it should fail; vamp_rev_peak_mv and
* overshoot_rev_pct of the step back (a target
* leaving; figures, no row), and the largest gate-source, drain-source,
* gate-drain and gate-bulk voltages of the pair and the rectifiers over the
* run (pair_*_max_v, rect_*_max_v), against the kit's rating.
.include $ROOT/cells/habiq_bias.sp
.include $ROOT/cells/habiq_core.sp
.include $ROOT/cells/habiq_ea.sp
.include $ROOT/cells/habiq.sp
.include $ROOT/coil/coil_ladder.sp
.include $ROOT/benches/fixture.sp
Ven en_src 0 {vdd}
Vgsh gsh 0 PWL(0 {1/600} 1u {1/600} 1.01u {1/200} 4.5u {1/200} 4.51u {1/600})
xdut vdd 0 en tp tn iout habiq
.param rsh_ic=600
.include $ROOT/benches/settled.sp
.control
set num_threads=1
* the corner's entry of benches/states.sp needs the temperature
alterparam st_temp = $temp
reset
save v(tp) v(tn) v(xdut.xcore.cs) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.pkm) v(xdut.pkr) v(xdut.vrp) v(xdut.vrn)
tran 10p 5.5u 0 30p
let vd = v(tp) - v(tn)
.include $ROOT/benches/stress_vectors.sp
set wr_singlescale
set wr_vecnames
wrdata step.txt vd vtp vtn vcs vgp vgn vpkm vpkr vvrp vvrn
.endc
.end
