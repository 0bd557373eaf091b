Habiq start-up of the extracted core (signoff/habiq_core.toml): EN step at 0.1 us; run until 150 cycles past the start, at most 2.2 us after enable
* The same run as benches/startup.sp (benches/startup_circuit.sp), for the
* core's own row, whose only figure is t_start_us (limit 2 us). The run ends
* once the measure start_rule_dt is complete (ngspice's autostop): from the
* first rise of v(tp) - v(tn) through 30 mV (the post script's level, which it
* judges on each cycle's fitted peak) to the 151st, 150 cycles (some 0.1 us)
* later, so the post script finds the start with many cycles after it. A
* start that never comes runs to the cap, 0.2 us past the limit, finds no
* crossing and fails the row, as before. startvd, a behavioural copy of
* v(tp) - v(tn) that draws no current, is the measure's node (ngspice's .meas
* takes no difference of two nodes). The settling figure is the other
* configuration's.
* Figures (benches/post/meas.py startup_start): t_start_us, and over the
* record only (the start and the 150 cycles after it, not the approach to
* the settled amplitude) vamp_peak_mv, idd_peak_ma and the device voltages;
* start_rule_dt (the measure, s) and whole_us (benches/whole_us.sp, the
* microseconds simulated) are printed too and judged by no row. One
* transient: t_check = tstop, and the settle check is the other
* configuration's.
.param rsh=200
.param tstop=2.3u
.param end_on_start=1
.param t_check={tstop}
.include $ROOT/benches/startup_circuit.sp
Bstartvd startvd 0 v = v(tp) - v(tn)
.meas tran start_rule_dt TRIG v(startvd) VAL=0.03 RISE=1 TARG v(startvd) VAL=0.03 RISE=151
.end
