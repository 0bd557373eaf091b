Habiq step: settled at 600 ohm, step to 200 ohm at t_step (10 ns ramp), run to t_check, or to 3.5 us past the step where not settled by then
* Figures (benches/post/meas.py step): overshoot_pct, settle_us and
* vamp_final_mv of the step to 200 ohm, and the largest gate-source,
* drain-source, gate-drain and gate-bulk voltages of the pair and the
* rectifiers over the run (pair_*_max_v, rect_*_max_v), against the kit's
* rating; whole_us (benches/whole_us.sp), the microseconds simulated, both
* transients counted where there were two. The step back to 600 ohm (a
* target leaving) is benches/reverse.sp's (`make reverse`, outside CI,
* results recorded).
* Two phases: a first transient to t_check (t_step + step_allow +
* settle_hold + check_margin, one time for every corner), then the settle
* check of benches/settle_check.sp on its record (constants:
* benches/settle_rule.sp). Settled: that record is written. Not settled: the
* run is dropped and a fresh transient to tstop (3.5 us past the step, the
* run every corner had before) is run and written; no transient is paused
* and resumed (doc/failures.md). The post script judges whichever record it
* gets by its own rule. 3.5 us: a settle time of up to 1.5 us keeps its 2 us
* of band hold; a later one gives no figure and fails the row, whose limit
* is 3 us, so the run never passes a step it should fail. step_allow: the
* check's window starts step_allow after the step (t_check 3.6 us). On the
* lean bias block and the 10 pF amplifier (runs of 4.1 us with the step at
* 1 us) the slowest tail is ss_hot's (settle 0.537 us); the check there read
* 0.51 % at 4.1 us and passes from 4.0 us (band 1.5 %), so step_allow stays
* 0.9 us. t_step: the run starts at the corner's own settled state at 600
* ohm (benches/states.sp), within 0.2 % of it 0.1 us in (0.5 us at ss_cold),
* so the step comes at 0.5 us: against the step at 1 us, settle moved by at
* most 1.8 ns (0.5212 against 0.5230 us at ss_cold; ss_hot 0.5359 against
* 0.5370, tt 0.4155 against 0.4157, ff_cold 0.3030 against 0.3041) and the
* overshoot by at most 0.02 points. t_step is benches/post/meas.py's STEP_AT
* (tests check it).
.param t_step=0.5u
.param tstop=4.0u
.param step_allow=0.9u
.param t_check={t_step + step_allow + settle_hold + check_margin}
.include $ROOT/cells/habiq_bias.sp
.include $ROOT/cells/habiq_core.sp
.include $ROOT/cells/habiq_ea.sp
.include $ROOT/cells/habiq.sp
.include $ROOT/coil/coil_ladder.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/settle_rule.sp
.csparam tstopc={tstop}
.csparam tcheckc={t_check}
Ven en_src 0 {vdd}
Vgsh gsh 0 PWL(0 {1/600} {t_step} {1/600} {t_step + 10n} {1/200})
xdut vdd 0 en tp tn iout habiq
.param rsh_ic=600
.include $ROOT/benches/settled.sp
.control
set num_threads=1
* the corner's entry of benches/states.sp needs the temperature
alterparam st_temp = $temp
reset
save v(tp) v(tn) v(xdut.xcore.cs) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.pkm) v(xdut.pkr) v(xdut.vrp) v(xdut.vrn)
tran 10p $&tcheckc 0 30p
let vd = v(tp) - v(tn)
.include $ROOT/benches/settle_check.sp
if ckok = 0
  set whole_prior_s = "$&ckend"
  tran 10p $&tstopc 0 30p
  let vd = v(tp) - v(tn)
end
.include $ROOT/benches/whole_us.sp
.include $ROOT/benches/stress_vectors.sp
set wr_singlescale
set wr_vecnames
wrdata step.txt vd vtp vtn vcs vgp vgn vpkm vpkr vvrp vvrn
.endc
.end
