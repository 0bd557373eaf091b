Habiq stab: phase margin of the amplitude loop as it runs (series and shunt injection)
* The oscillating circuit, settled from .ic, with the loop broken between the
* error amplifier's output (x) and the tail gate VT (y) by
*   Vx   a 0 V ammeter from EA OUT to the junction j (current into the driver side),
*   Vinj a chain of nine tones in series from j to VT (voltage injection; its first
*        source is the ammeter of the current into the load side),
*   Iinj nine tones of current into j (current injection).
* Run 1: voltage tones on (kv=1, ki=0): Tv = -V(x)/V(y).
* Run 2: current tones on (kv=0, ki=1): Ti = I(into driver)/I(into load).
* The post script (benches/post/meas.py stab) takes single-bin DFTs over
* 1.5 to 2.5 us (the loop has settled from typical's .ic at every corner
* by then), combines T = (Tv*Ti - 1)/(Tv + Ti + 2), so the loading of the
* tail gates on the amplifier counts, and interpolates the phase at unit
* loop gain. Tones at whole MHz, fixed phases; 1 mV and
* 3 uA a tone keep the amplitude's modulation near 1%.
* Figures: pm_deg, ugf_mhz.
.param rsh=200
.param kv=1 ki=0
.include $ROOT/cells/habiq_bias.sp
.include $ROOT/cells/habiq_core.sp
.include $ROOT/cells/habiq_ea.sp
.include $ROOT/coil/coil_ladder.sp
.include $ROOT/benches/fixture.sp
Ven en_src 0 {vdd}
Vgsh gsh 0 {1/rsh}
* the four blocks wired as in cells/habiq.sp, with the break point added
xbias vdd 0 en nb pb vc vb vrp vrn enb habiq_bias
xcore vdd 0 tp tn vt vc vb vrp vrn pb pkm pkr iout habiq_core
xea vdd 0 pkm pkr eaout nb enb habiq_ea
Vx eaout j 0
Vinj1 j ninj1 SIN(0 {kv*1m} 1Meg 0 0 225)
Vinj2 ninj1 ninj2 SIN(0 {kv*1m} 2Meg 0 0 279)
Vinj3 ninj2 ninj3 SIN(0 {kv*1m} 3Meg 0 0 81)
Vinj4 ninj3 ninj4 SIN(0 {kv*1m} 4Meg 0 0 108)
Vinj5 ninj4 ninj5 SIN(0 {kv*1m} 5Meg 0 0 314)
Vinj6 ninj5 ninj6 SIN(0 {kv*1m} 7Meg 0 0 2)
Vinj7 ninj6 ninj7 SIN(0 {kv*1m} 10Meg 0 0 296)
Vinj8 ninj7 ninj8 SIN(0 {kv*1m} 14Meg 0 0 287)
Vinj9 ninj8 vt SIN(0 {kv*1m} 20Meg 0 0 168)
Iinj1 0 j SIN(0 {ki*3u} 1Meg 0 0 225)
Iinj2 0 j SIN(0 {ki*3u} 2Meg 0 0 279)
Iinj3 0 j SIN(0 {ki*3u} 3Meg 0 0 81)
Iinj4 0 j SIN(0 {ki*3u} 4Meg 0 0 108)
Iinj5 0 j SIN(0 {ki*3u} 5Meg 0 0 314)
Iinj6 0 j SIN(0 {ki*3u} 7Meg 0 0 2)
Iinj7 0 j SIN(0 {ki*3u} 10Meg 0 0 296)
Iinj8 0 j SIN(0 {ki*3u} 14Meg 0 0 287)
Iinj9 0 j SIN(0 {ki*3u} 20Meg 0 0 168)
.param rsh_ic={rsh}
.include $ROOT/benches/settled_top.sp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(j) v(vt) i(vx) i(vinj1)
tran 10p 2.5u 0 30p
let vx = v(j)
let vy = v(vt)
wrdata stab_v.txt vx vy
alterparam kv=0
alterparam ki=1
reset
save v(j) v(vt) i(vx) i(vinj1)
tran 10p 2.5u 0 30p
let ix = -i(vx)
let iy = i(vinj1)
wrdata stab_i.txt ix iy
.endc
.end
