Habiq start-up: EN step at 0.1 us from the state EN low holds; 7 us after it
* Figures (benches/post/meas.py startup): t_start_us (enable to amplitude
* above 30 mV), t_settle_us (enable to amplitude staying within 2%),
* vamp_peak_mv (largest cycle peak after enable) and idd_peak_ma (largest
* supply current after enable, idd = -i(vsup), averaged over a moving window
* of one oscillation period, so it is the supply current and not a cycle's
* spike), and the largest device voltages of the pair and the rectifiers
* (pair_*_max_v, rect_*_max_v). 7 us: the settle row's 5 us limit and the
* 2 us for which the band must then hold, so every settle time that passes
* the row is measured, and a later one fails it (the record is too short to
* show the band holding).
.param rsh=200
.param tstop=7.1u
.include $ROOT/benches/startup_circuit.sp
.end
