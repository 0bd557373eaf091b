Habiq start-up of the extracted core (signoff/habiq_core.toml): EN step at 0.1 us; 5 us after it
* The same run as benches/startup.sp (benches/startup_circuit.sp), for the
* core's own row, whose only figure is t_start_us (limit 2 us): 5 us after
* enable is the limit and 3 us past it (R4); the settling figure is the
* other configuration's. Figures (benches/post/meas.py startup_start):
* t_start_us, vamp_peak_mv, idd_peak_ma.
.param rsh=200
.param tstop=5.1u
.include $ROOT/benches/startup_circuit.sp
.end
