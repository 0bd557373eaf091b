Habiq readout: the whole circuit, shunt 600 -> 400 -> 300 -> 200 ohm, 1.0, 1.5, 1.5 and 1.5 us
* Figures (benches/post/meas.py readout): vamp_min_mv, vamp_max_mv, iout_R_ua,
* gain_ua_per_ms, inl_pct_span, idd_200_ma, ordered, f_osc_ghz, vcm_2f_mv.
* Each segment is judged over its last 0.5 us and must be settled to +-0.5%.
* The run starts at the corner's settled state at 600 ohm (benches/states.sp),
* so the first segment is 1.0 us; after each shunt step the amplitude and IOUT
* end on a slow tail, so the later ones stay 1.5 us (doc/failures.md). The
* record also holds VT and both hold nodes, which benches/states.py reads.
.include $ROOT/cells/habiq_bias.sp
.include $ROOT/cells/habiq_core.sp
.include $ROOT/cells/habiq_ea.sp
.include $ROOT/cells/habiq.sp
.include $ROOT/coil/coil_ladder.sp
.include $ROOT/benches/fixture.sp
Ven en_src 0 {vdd}
* shunt conductance steps with 10 ns ramps at 1.0, 2.5 and 4.0 us
Vgsh gsh 0 PWL(0 {1/600} 1u {1/600} 1.01u {1/400} 2.5u {1/400} 2.51u {1/300} 4u {1/300} 4.01u {1/200})
xdut vdd 0 en tp tn iout habiq
.param rsh_ic=600
.include $ROOT/benches/settled.sp
.control
set num_threads=1
* the corner's entry of benches/states.sp needs the temperature
alterparam st_temp = $temp
reset
save v(tp) v(tn) i(vsup) i(vload) v(xdut.vt) v(xdut.pkm) v(xdut.pkr)
tran 10p 5.5u 0 30p
.include $ROOT/benches/whole_us.sp
let vd = v(tp) - v(tn)
let vcm = (v(tp) + v(tn))/2
let iout = -i(vload)
let idd = -i(vsup)
let vt = v(xdut.vt)
let pkm = v(xdut.pkm)
let pkr = v(xdut.pkr)
set wr_singlescale
set wr_vecnames
wrdata readout.txt vd vcm iout idd vt pkm pkr
.endc
.end
