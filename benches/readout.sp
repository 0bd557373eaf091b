Habiq readout: the whole circuit at 600, 400, 300 and 200 ohm, one 0.8 us run a shunt from its own settled state
* Figures (benches/post/meas.py readout): vamp_min_mv, vamp_max_mv, iout_R_ua,
* gain_ua_per_ms, inl_pct_span, idd_200_ma, ordered, f_osc_ghz, vcm_2f_mv.
* Four transients, one a shunt, each from that shunt's settled state at the
* corner (benches/states.sp) with the shunt held constant: t_run long (a
* 0.3 us lead-in), each judged over its record's last 0.5 us and settled
* to +-0.5 % there (benches/post/meas.py READOUT_LEAD, READOUT_WINDOW,
* READOUT_RUN; tests check the deck against them). One transient with the
* shunt stepped (600 -> 400 -> 300 -> 200 ohm, 5.5 us) needed 1.5 us after
* each step: the loop ends a step on a slow tail, while a run started at the
* shunt's own state is within 0.1 % of IOUT in about 0.1 us (0.5 us at
* ss_cold) (doc/failures.md). Each run writes its own record
* readout_RSH.txt, which also holds VT and both hold nodes, read by
* benches/states.py (`make states` runs this deck with longer runs).
.include $ROOT/cells/habiq_bias.sp
.include $ROOT/cells/habiq_core.sp
.include $ROOT/cells/habiq_ea.sp
.include $ROOT/cells/habiq.sp
.include $ROOT/coil/coil_ladder.sp
.include $ROOT/benches/fixture.sp
* each run's length: lead-in plus the judged window
.param t_run=0.8u
.csparam t_runc={t_run}
Ven en_src 0 {vdd}
* the shunt conductance, constant through a run: the run's own shunt
Vgsh gsh 0 {1/rsh_ic}
xdut vdd 0 en tp tn iout habiq
* the shunt of the run; the .control loop sets it before each reset, and the
* settled state (VT, PKM, PKR) follows it
.param rsh_ic=600
.include $ROOT/benches/settled.sp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the earlier runs' simulated time, for whole_us (benches/whole_us.sp)
set whole_prior_s = 0
set prev = 0
foreach rsh 600 400 300 200
  * add the previous run's last time point to the earlier runs' sum
  let acc = $whole_prior_s + $prev
  set whole_prior_s = "$&acc"
  * the shunt's source and its state's .ic, re-read by reset
  alterparam rsh_ic = $rsh
  * the corner's entry of benches/states.sp needs the temperature
  alterparam st_temp = $temp
  reset
  * a fresh transient after reset, never a paused one resumed (ngspice 45
  * corrupts its memory at a resume of this circuit, doc/failures.md)
  save v(tp) v(tn) i(vsup) i(vload) v(xdut.vt) v(xdut.pkm) v(xdut.pkr)
  tran 10p $&t_runc 0 30p
  let vd = v(tp) - v(tn)
  let vcm = (v(tp) + v(tn))/2
  let iout = -i(vload)
  let idd = -i(vsup)
  let vt = v(xdut.vt)
  let pkm = v(xdut.pkm)
  let pkr = v(xdut.pkr)
  * one record a shunt ({$rsh}: the variable's value inside a word)
  wrdata readout_{$rsh}.txt vd vcm iout idd vt pkm pkr
  let tend = time[length(time)-1]
  set prev = "$&tend"
end
* whole_us: the last run's end plus the three before it
.include $ROOT/benches/whole_us.sp
.endc
.end
