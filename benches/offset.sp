Habiq offset: readout at 400 ohm for 0.6 us, one mismatch sample a run
* Figures (benches/post/meas.py offset): vamp_mv, the settled amplitude over
* 0.35 to 0.6 us, whose sigma over the samples is the offset row; iout_ua,
* the readout current over the same window (its sigma/mean over the samples
* is the readout unit's random error, a figure that no row judges).
* Run length: the 30 samples of 2026-12-25 (schematic) gave sigma 1.905 mV
* over 1.5 to 2.0 us and 1.919 mV over 0.7 to 1.2 us, no sample moving by more
* than 0.16 mV: a tenth of the row's margin is 0.11 mV of sigma. The 30
* samples of 2026-12-26 at tt (every block extracted, bond-wire fixture, 30 ps
* maximum step, 1.2 us runs) gave 2.275 mV over 0.7 to 1.2 us and 2.303 mV
* over 0.5 to 1.0 us, no sample moving by more than 0.15 mV: a tenth of the
* margin is 0.07 mV of sigma, so the runs ended at 1.0 us. Started at tt's
* settled state (benches/states.sp), the 30 samples of 1.0 us runs gave
* 2.3036 mV over 0.5 to 1.0 us, 2.3111 over 0.5 to 0.9, 2.3200 over 0.5 to
* 0.8 (no sample moving by more than 0.05 mV) and 2.3305 over 0.5 to 0.7
* (0.08 mV): the runs ended at 0.8 us, judged over 0.5 to 0.8 us. On the
* lean bias block and the 10 pF amplifier (30 samples at tt of 1.0 us runs,
* every block extracted): 1.9178 mV over 0.5 to 1.0 us, 1.9329 over 0.5 to
* 0.8, 1.9641 over 0.4 to 0.7, 1.9967 over 0.35 to 0.6 (no sample moving by
* more than 0.22 mV), 2.0139 over 0.3 to 0.6 and 2.0655 over 0.25 to 0.5: a
* tenth of the margin is now 0.108 mV of sigma, so the runs end at 0.6 us,
* judged over 0.35 to 0.6 us (sigma 0.079 mV above the 1.0 us runs'). The
* sample's own mismatch, not the corner's state, sets what is left to
* settle: sigma reads high as the window moves earlier, never low.
.include $ROOT/cells/habiq_bias.sp
.include $ROOT/cells/habiq_core.sp
.include $ROOT/cells/habiq_ea.sp
.include $ROOT/cells/habiq.sp
.include $ROOT/coil/coil_ladder.sp
.include $ROOT/benches/fixture.sp
Ven en_src 0 {vdd}
Vgsh gsh 0 {1/400}
xdut vdd 0 en tp tn iout habiq
.param rsh_ic=400
.include $ROOT/benches/settled.sp
.control
set num_threads=1
* the corner's entry of benches/states.sp needs the temperature
alterparam st_temp = $temp
reset
save v(tp) v(tn) i(vload)
tran 10p 0.6u 0 30p
.include $ROOT/benches/whole_us.sp
let vd = v(tp) - v(tn)
let iout = -i(vload)
set wr_singlescale
set wr_vecnames
wrdata offset.txt vd iout
.endc
.end
