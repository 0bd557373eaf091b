Habiq start-up of the extracted core (signoff/habiq_core.toml): EN step at 0.1 us; 2.2 us after it
* The same run as benches/startup.sp (benches/startup_circuit.sp), for the
* core's own row, whose only figure is t_start_us (limit 2 us): the run ends
* 0.2 us past the limit, so every start that passes the row is seen, and a
* later start finds no crossing and fails it; the settling figure is the
* other configuration's. Figures (benches/post/meas.py startup_start):
* t_start_us, and over these 2.2 us only, vamp_peak_mv, idd_peak_ma and the
* device voltages.
.param rsh=200
.param tstop=2.3u
.include $ROOT/benches/startup_circuit.sp
.end
