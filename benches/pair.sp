Habiq pair: the core's conductance and susceptance at a held amplitude, against the tail current
* A block run of the model (model/bench.py), not a row's bench. habiq_core
* (pair, tail, tank MIMs, both rectifiers, the readout unit) with habiq_bias
* for VC, VB, VRP, VRN and PB; the EA is left out: VT is a source.
* TP and TN are driven by ideal sources, VDD -/+ amp/2 sin(2 pi f0 t) (the
* coil's centre tap holds their mean at VDD), so the amplitude is held, as the
* loop holds it. The fundamental of the differential current idf = (i(Vp) -
* i(Vn))/2 gives the core's admittance at amp: Y = (I_in + j I_quad)/amp,
* I_in = 2 avg(idf sin wt), I_quad = 2 avg(idf cos wt) over 30 cycles after
* 120 ns. G = Re Y is negative: the power the pair delivers, less what the
* rectifiers and the pair's own output conductance take. B = Im Y is the core's
* capacitance times w. I_T is the mean of i(Vp) + i(Vn) (the rectifiers are
* AC-coupled: no mean current).
* Each transient at a 10 ps maximum step (67 points a cycle): against 5 ps,
* the model bench at tt read DF 1.1237 against 1.1242, its gain 134.53
* against 134.47 uA/mS and gain_err_pct 0.12 against 0.08 (every block
* extracted, 2026-12-26), with the pair runs in half the time.
* Three tail currents: a .dc sweep of VT with the tank at rest finds the VT for
* I_T = 1.2, 2.3 and 3.6 mA (the 600 ohm point lies above the first, the
* 200 ohm point below the last at every corner); each is then run in transient.
* IOUT is held at 0.6 V through 100 ohm, as in the whole-circuit fixture;
* a second transient at each VT holds IOUT at the run's mean CS instead, so
* that the readout unit's drain sits where the tail units' drains do: the
* ratio of the two readings is the readout unit's deviation from the tail's
* units caused by its drain voltage alone (the unit count cancels in it).
* Each point prints one line, read by model/bench.py:
*   PAIR vt it g b io cs itc ioc i3 i5
* VT (V), I_T (A), G and B (S), IOUT (A, at 0.6 V through 100 ohm), mean CS
* (V), then I_T and IOUT (A) with IOUT held at that CS, then the peak
* amplitudes of idf's 3rd and 5th harmonics (A).
.include $ROOT/cells/habiq_bias.sp
.include $ROOT/cells/habiq_core.sp
.param amp=0.3 f0=1.49e9 vt=0.45 vio=0.6 rl=100
.csparam ampc={amp}
.csparam f0c={f0}
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Ven en 0 {vdd}
xbias vdd 0 en nb pb vc vb vrp vrn enb habiq_bias
Vs vs 0 SIN(0 {amp} {f0})
Ep vpp vdd vs 0 0.5
En vnn vdd vs 0 -0.5
Vp vpp tp 0
Vn vnn tn 0
Vvt vt 0 {vt}
xcore vdd 0 tp tn vt vc vb vrp vrn pb pkm pkr iout habiq_core
Vload iol 0 {vio}
Rload iol iout {rl}
.control
set num_threads=1
save i(vp) i(vn) i(vload) v(xcore.cs) v(vt)
let t1 = 120e-9
let t2 = t1 + 30/f0c
let tend = t2 + 1e-9
* the IOUT-at-CS runs: I_T and IOUT settle within a few ns (no hold node in
* their path), so 30 cycles after 20 ns
let t3 = 20e-9
let t4 = t3 + 30/f0c
let tend2 = t4 + 1e-9
* ---- VT for each tail current, tank at rest ----
dc vvt 0.3 1.0 2m
let itdc = i(vp) + i(vn)
let vt1 = -1
let vt2 = -1
let vt3 = -1
meas dc vt1 find v(vt) when itdc=1.2m
meas dc vt2 find v(vt) when itdc=2.3m
meas dc vt3 find v(vt) when itdc=3.6m
if (vt1 < 0) or (vt2 < 0) or (vt3 < 0)
  echo "ERROR: pair: I_T did not span 1.2 to 3.6 mA in the VT sweep"
  quit 1
end
set s_vt1 = "$&vt1"
set s_vt2 = "$&vt2"
set s_vt3 = "$&vt3"
foreach vtv $s_vt1 $s_vt2 $s_vt3
  alterparam vt = $vtv
  alterparam vio = 0.6
  alterparam rl = 100
  reset
  tran 5p $&tend 0 10p
  let w = 2*pi*f0c
  let idf = (i(vp) - i(vn))/2
  let pin = idf*sin(w*time)
  let pq = idf*cos(w*time)
  let itt = i(vp) + i(vn)
  let iot = -i(vload)
  let csv = v(xcore.cs)
  let xin = -99
  let xq = -99
  let xit = -99
  let xio = -99
  let xcs = -99
  meas tran xin avg pin from=$&t1 to=$&t2
  meas tran xq avg pq from=$&t1 to=$&t2
  meas tran xit avg itt from=$&t1 to=$&t2
  meas tran xio avg iot from=$&t1 to=$&t2
  meas tran xcs avg csv from=$&t1 to=$&t2
  * the 3rd and 5th harmonics of idf (peak amplitudes): the tank's harmonic
  * voltages, which pull the frequency (model/habiq.py)
  let h3s = idf*sin(3*w*time)
  let h3c = idf*cos(3*w*time)
  let h5s = idf*sin(5*w*time)
  let h5c = idf*cos(5*w*time)
  meas tran x3s avg h3s from=$&t1 to=$&t2
  meas tran x3c avg h3c from=$&t1 to=$&t2
  meas tran x5s avg h5s from=$&t1 to=$&t2
  meas tran x5c avg h5c from=$&t1 to=$&t2
  let i3 = 2*sqrt(x3s^2 + x3c^2)
  let i5 = 2*sqrt(x5s^2 + x5c^2)
  set s_i3 = "$&i3"
  set s_i5 = "$&i5"
  if (xit < 0.5m) or (xio < 0) or (xcs < 0) or (xcs > 1.5)
    echo "ERROR: pair: a measure failed at VT = $vtv"
    quit 1
  end
  let g = 2*xin/ampc
  let b = 2*xq/ampc
  let vtn = vecmax(v(vt))
  set s_vtn = "$&vtn"
  echo "pair point: vt = $&vtn it = $&xit g = $&g b = $&b io = $&xio cs = $&xcs"
  set s_g = "$&g"
  set s_b = "$&b"
  set s_it = "$&xit"
  set s_io = "$&xio"
  set s_cs = "$&xcs"
  * the same VT with IOUT held at the mean CS
  alterparam vio = $s_cs
  alterparam rl = 1m
  reset
  tran 5p $&tend2 0 10p
  let itt = i(vp) + i(vn)
  let iot = -i(vload)
  let yit = -99
  let yio = -99
  meas tran yit avg itt from=$&t3 to=$&t4
  meas tran yio avg iot from=$&t3 to=$&t4
  if (yit < 0.5m) or (yio < 0)
    echo "ERROR: pair: a measure failed at VT = $vtv with IOUT at CS"
    quit 1
  end
  echo "PAIR $s_vtn $s_it $s_g $s_b $s_io $s_cs $&yit $&yio $s_i3 $s_i5"
end
.endc
.end
