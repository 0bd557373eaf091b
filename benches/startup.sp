Habiq start-up: EN step at 0.1 us from the state EN low holds; run to t_check, or to 5.7 us where not settled by then
* Figures (benches/post/meas.py startup): t_start_us (enable to amplitude
* above 30 mV), t_settle_us (enable to amplitude staying within 2%),
* vamp_peak_mv (largest cycle peak after enable) and idd_peak_ma (largest
* supply current after enable, idd = -i(vsup), averaged over a moving window
* of one oscillation period, so it is the supply current and not a cycle's
* spike), and the largest device voltages of the pair and the rectifiers
* (pair_*_max_v, rect_*_max_v); whole_us (benches/whole_us.sp), the
* microseconds simulated, both transients counted where there were two.
* Two phases (benches/startup_circuit.sp): a first transient to t_check
* (enable + settle_allow + settle_hold + check_margin, one time for every
* corner and shunt), then the settle check of benches/settle_check.sp on its
* record (constants: benches/settle_rule.sp). Settled: that record is
* written. Not settled: the run is dropped and a fresh transient to tstop
* (5.6 us after enable, the run every corner had before) is run and written;
* no transient is paused and resumed (doc/failures.md). The post script
* judges whichever record it gets by its own rule. 5.6 us: a settle time of
* up to 3.6 us is measured with its 2 us of band hold after it; a later one
* gives no figure and fails the settle row, whose limit is 5 us, so the run
* can fail a start that the limit allows but never pass one it should fail.
* settle_allow: the check's window starts settle_allow after enable
* (t_check 4.1 us). On the full 5.7 us runs of the previous bias block the
* slowest settles were 1.57 us (ss_hot and ss_cold, 200 ohm). On the lean
* bias block and the 10 pF amplifier the slowest is 1.558 us (ss_cold, 200
* ohm), whose check reads 0.85 % at 4.1 us (band 1.5 %) and passes from
* 3.95 us; ss_hot, 200 ohm, 1.485 us, 0.36 %, from 3.80 us; every other
* corner and shunt passes from 3.80 us or sooner.
.param rsh=200
.param tstop=5.7u
.param settle_allow=1.8u
.param t_check={t_en + settle_allow + settle_hold + check_margin}
.param end_on_start=0
.include $ROOT/benches/startup_circuit.sp
.end
