Habiq start-up: EN step at 0.1 us from the state EN low holds; 5.6 us after it
* Figures (benches/post/meas.py startup): t_start_us (enable to amplitude
* above 30 mV), t_settle_us (enable to amplitude staying within 2%),
* vamp_peak_mv (largest cycle peak after enable) and idd_peak_ma (largest
* supply current after enable, idd = -i(vsup), averaged over a moving window
* of one oscillation period, so it is the supply current and not a cycle's
* spike), and the largest device voltages of the pair and the rectifiers
* (pair_*_max_v, rect_*_max_v). 5.6 us: a settle time of up to 3.6 us is
* measured with its 2 us of band hold after it; a later one gives no figure
* and fails the settle row, whose limit is 5 us, so the run can fail a start
* that the limit allows but never pass one it should fail. The worst settle
* on record is 2.34 us (ss_cold, 200 ohm).
.param rsh=200
.param tstop=5.7u
.param end_on_start=0
.include $ROOT/benches/startup_circuit.sp
.end
