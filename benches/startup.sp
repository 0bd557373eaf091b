Habiq start-up: EN step at 0.1 us from the state EN low holds; 8 us after it
* Figures (benches/post/meas.py startup): t_start_us (enable to amplitude
* above 30 mV), t_settle_us (enable to amplitude staying within 2%),
* vamp_peak_mv (largest cycle peak after enable) and idd_peak_ma (largest
* supply current after enable, idd = -i(vsup), averaged over a moving window
* of one oscillation period, so it is the supply current and not a cycle's
* spike). 8 us: the settle row's 5 us limit, 3 us past it (R4).
.param rsh=200
.param tstop=8.1u
.include $ROOT/benches/startup_circuit.sp
.end
