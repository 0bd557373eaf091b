Habiq stab: phase margin of the amplitude loop as it runs (series and shunt injection)
* The oscillating circuit, started at the corner's own settled state
* (benches/settled_top.sp), with the loop broken between the error
* amplifier's output (x) and the tail gate VT (y) by
*   Vx   a 0 V ammeter from EA OUT to the junction j (current into the driver side),
*   Vinj a chain of nine voltage tones in series from j to VT (its first source
*        is the ammeter of the current into the load side),
*   Iinj four current tones into j,
* all in one transient: the voltage tones at the loop's grid (1 to 20 MHz)
* give Tv = -V(x)/V(y) there, the current tones at 6, 12, 18 and 24 MHz give
* Ti = I(into driver)/I(into load) there. A source is a short (voltage) or
* open (current) at every other frequency, so each ratio is the one its
* injection alone would give. Every product of the current tones with each
* other lies on a multiple of 6 MHz, where no voltage tone is (current tones
* at 6, 8, 12, 17 and 24 MHz, 2 uA, moved Tv by 3 deg at 2 MHz through such
* products, doc/failures.md). The post script (benches/post/meas.py stab)
* takes single-bin DFTs over 0.5 to 1.5 us (a whole number of periods of
* every tone), carries Ti to the voltage tones (log-magnitude and phase
* linear in log f; Ti only corrects Tv for the tail gates' loading, by about
* 1 % of T at 1 MHz and 25 to 60 % at 20 MHz), combines
* T = (Tv*Ti - 1)/(Tv + Ti + 2) and interpolates the phase at unit loop
* gain. Fixed phases; 1 mV a voltage tone, 0.5 uA a current tone (Ti read at
* 1 and 2 uA agreed within 2 %; a current tone also meets each voltage tone
* in products that land on other voltage tones: at 1 uA they moved Tv by up
* to 1.2 deg at tt, 200 ohm).
* Figures: pm_deg, ugf_mhz.
.param rsh=200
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
Vinj1 j ninj1 SIN(0 1m 1Meg 0 0 225)
Vinj2 ninj1 ninj2 SIN(0 1m 2Meg 0 0 279)
Vinj3 ninj2 ninj3 SIN(0 1m 3Meg 0 0 81)
Vinj4 ninj3 ninj4 SIN(0 1m 4Meg 0 0 108)
Vinj5 ninj4 ninj5 SIN(0 1m 5Meg 0 0 314)
Vinj6 ninj5 ninj6 SIN(0 1m 7Meg 0 0 2)
Vinj7 ninj6 ninj7 SIN(0 1m 10Meg 0 0 296)
Vinj8 ninj7 ninj8 SIN(0 1m 14Meg 0 0 287)
Vinj9 ninj8 vt SIN(0 1m 20Meg 0 0 168)
Iinj1 0 j SIN(0 0.5u 6Meg 0 0 40)
Iinj2 0 j SIN(0 0.5u 12Meg 0 0 300)
Iinj3 0 j SIN(0 0.5u 18Meg 0 0 95)
Iinj4 0 j SIN(0 0.5u 24Meg 0 0 250)
.param rsh_ic={rsh}
.include $ROOT/benches/settled_top.sp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the corner's entry of benches/states.sp needs the temperature
alterparam st_temp = $temp
reset
save v(j) v(vt) i(vx) i(vinj1)
tran 10p 1.5u 0 30p
.include $ROOT/benches/whole_us.sp
let vx = v(j)
let vy = v(vt)
let ix = -i(vx)
let iy = i(vinj1)
wrdata stab.txt vx vy ix iy
.endc
.end
