* habiq detector bench: habiq_core with the pair off, tank driven by a 1.5 GHz sine
*
* The core runs with VT at VSS (tail and pair off). A differential 1.5 GHz
* sine drives TP and TN through 150 ohm on each side (about the tank's own
* impedance at resonance), common mode at the supply as the coil's centre tap
* would hold it. The amplitude that counts is the one measured at the ports,
* peak of v(tp) - v(tn); the drive is scaled (kdrv) to land near 270, 300 and
* 330 mV. VB, VRP and VRN come through 3 kohm each (the reference string's
* impedance); PB from a diode-connected W=5u L=2u PMOS at 5 uA, as in the bias
* block. PKM and PKR are read at the core's ports.
*
* Figures:
*   det_gain    |dPKM/dA| from the 270 and 330 mV runs (V per V of amplitude)
*   vr_300_mv   the Vr (VRP - VRN) at which PKR equals PKM at A = 300 mV;
*               PKR's slope against Vr comes from two operating points
*   cm_shift_mv the shift of PKM caused by 30 mV of 2f0 common mode on both
*               tank nodes, in the phase that deepens both valleys, referred
*               to amplitude (divided by det_gain; positive: reads larger)
*   pkr_slope   |dPKR/dVr| (V/V), and pkr_ref_mv, PKR at Vr = 210 mV: the
*               replica's law, which the model (model/bench.py) takes with
*               det_gain and vr_300_mv (information, no row)
* Each transient runs with a 10 ps maximum step (67 points a cycle): against
* 5 ps, at tt on the extracted core, det_gain moved 0.05 % (0.39422 against
* 0.39443) and vr_300_mv 0.03 mV (218.05 against 218.08), in 161 s against
* 374 s.

.include $ROOT/cells/habiq_core.sp


.param amp=0.3 vcm2=0 vr=0.21 kdrv=1.93 f0=1.5e9 rs=150 vbn=0.45 rstr=3k

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
X1 vdd 0 tp tn 0 vc vb vrp vrn pb pkm pkr iout habiq_core
* IOUT held at 0.6 V as the next stage holds it (the tail is off: no current)
Vio iout 0 0.6

* drive: 2f0 common mode (cosine: its minima fall on the valleys of both
* sides), differential fundamental on top, 150 ohm per side
Vcm cmx 0 SIN({vdd} {vcm2} {2*f0} 0 0 90)
Vdp dp cmx SIN(0 {kdrv*amp/2} {f0} 0 0 0)
Vdn dn cmx SIN(0 {kdrv*amp/2} {f0} 0 0 180)
Rdp dp tp {rs}
Rdn dn tn {rs}

* bias: cascode gate (tail is off anyway), reference string, PB diode
Vvc vc 0 0.85
Vbs vbs 0 {vbn}
Rbs vbs vb {rstr}
Vrps vrps 0 {vbn+vr/2}
Rrp vrps vrp {rstr}
Vrns vrns 0 {vbn-vr/2}
Rrn vrns vrn {rstr}
Ipb pb 0 5u
XMPB pb pb vdd vdd sg13_lv_pmos w=5u l=2u ng=1

.control
set num_threads=1
save v(tp) v(tn) v(pkm) v(pkr)

* ---- replica: PKR against Vr, from two operating points ----
alterparam vr = 0.19
reset
op
let pra = v(pkr)
if (pra < 0.3) or (pra > 1.2)
  set failed = 1
end
set s_pra = "$&pra"
alterparam vr = 0.23
reset
op
let prb = v(pkr)
if (prb < 0.3) or (prb > 1.2)
  set failed = 1
end
set s_prb = "$&prb"
alterparam vr = 0.21
reset

* Each run lasts 300 ns. PKM settles fast, then drifts with the rectifier
* gates' bias network (about 90 ns at typical, 150 ns cold): the settled PKM is
* extrapolated from three equal 80 ns windows (120 cycles each) as a single
* exponential; a run whose windows do not converge prints no figures.

* ---- run 1: A about 270 mV ----
alterparam amp = 0.27
alterparam vcm2 = 0
reset
tran 2p 300n 0 10p
let vd = v(tp) - v(tn)
let vmx = -99
let vmn = 99
let w1 = -99
let w2 = -99
let w3 = -99
let pr = -99
meas tran vmx max vd from=220n to=300n
meas tran vmn min vd from=220n to=300n
meas tran w1 avg v(pkm) from=60n to=140n
meas tran w2 avg v(pkm) from=140n to=220n
meas tran w3 avg v(pkm) from=220n to=300n
meas tran pr avg v(pkr) from=220n to=300n
let tend = time[length(time)-1]
if (tend < 299e-9) or (vmx < 0.1) or (vmn > -0.1) or (w1 < 0.3) or (w1 > 1.2) or (w2 < 0.3) or (w2 > 1.2) or (w3 < 0.3) or (w3 > 1.2) or (pr < 0.3) or (pr > 1.2)
  echo detector: a measurement did not run in run 1
  set failed = 1
end
let d1 = w2 - w1
let d2 = w3 - w2
let pk = w3
if abs(d2) > 1e-2
  echo detector: PKM not settled in run 1
  set failed = 1
end
if abs(d1) > 5e-5
  let rat = d2/d1
  if (rat < 0) or (rat > 0.8)
    echo detector: PKM not converging in run 1
    set failed = 1
  else
    let pk = w3 - d2*d2/(d2 - d1)
  end
end
let a = (vmx - vmn)/2
set s_a1 = "$&a"
set s_pk1 = "$&pk"
set s_pr1 = "$&pr"

* ---- run 2: A about 300 mV ----
alterparam amp = 0.3
alterparam vcm2 = 0
reset
tran 2p 300n 0 10p
let vd = v(tp) - v(tn)
let vmx = -99
let vmn = 99
let w1 = -99
let w2 = -99
let w3 = -99
let pr = -99
meas tran vmx max vd from=220n to=300n
meas tran vmn min vd from=220n to=300n
meas tran w1 avg v(pkm) from=60n to=140n
meas tran w2 avg v(pkm) from=140n to=220n
meas tran w3 avg v(pkm) from=220n to=300n
meas tran pr avg v(pkr) from=220n to=300n
let tend = time[length(time)-1]
if (tend < 299e-9) or (vmx < 0.1) or (vmn > -0.1) or (w1 < 0.3) or (w1 > 1.2) or (w2 < 0.3) or (w2 > 1.2) or (w3 < 0.3) or (w3 > 1.2) or (pr < 0.3) or (pr > 1.2)
  echo detector: a measurement did not run in run 2
  set failed = 1
end
let d1 = w2 - w1
let d2 = w3 - w2
let pk = w3
if abs(d2) > 1e-2
  echo detector: PKM not settled in run 2
  set failed = 1
end
if abs(d1) > 5e-5
  let rat = d2/d1
  if (rat < 0) or (rat > 0.8)
    echo detector: PKM not converging in run 2
    set failed = 1
  else
    let pk = w3 - d2*d2/(d2 - d1)
  end
end
let a = (vmx - vmn)/2
set s_a2 = "$&a"
set s_pk2 = "$&pk"
set s_pr2 = "$&pr"

* ---- run 3: A about 330 mV ----
alterparam amp = 0.33
alterparam vcm2 = 0
reset
tran 2p 300n 0 10p
let vd = v(tp) - v(tn)
let vmx = -99
let vmn = 99
let w1 = -99
let w2 = -99
let w3 = -99
let pr = -99
meas tran vmx max vd from=220n to=300n
meas tran vmn min vd from=220n to=300n
meas tran w1 avg v(pkm) from=60n to=140n
meas tran w2 avg v(pkm) from=140n to=220n
meas tran w3 avg v(pkm) from=220n to=300n
meas tran pr avg v(pkr) from=220n to=300n
let tend = time[length(time)-1]
if (tend < 299e-9) or (vmx < 0.1) or (vmn > -0.1) or (w1 < 0.3) or (w1 > 1.2) or (w2 < 0.3) or (w2 > 1.2) or (w3 < 0.3) or (w3 > 1.2) or (pr < 0.3) or (pr > 1.2)
  echo detector: a measurement did not run in run 3
  set failed = 1
end
let d1 = w2 - w1
let d2 = w3 - w2
let pk = w3
if abs(d2) > 1e-2
  echo detector: PKM not settled in run 3
  set failed = 1
end
if abs(d1) > 5e-5
  let rat = d2/d1
  if (rat < 0) or (rat > 0.8)
    echo detector: PKM not converging in run 3
    set failed = 1
  else
    let pk = w3 - d2*d2/(d2 - d1)
  end
end
let a = (vmx - vmn)/2
set s_a3 = "$&a"
set s_pk3 = "$&pk"
set s_pr3 = "$&pr"

* ---- run 4: A about 300 mV with 30 mV of 2f0 common mode ----
alterparam amp = 0.3
alterparam vcm2 = 0.03
reset
tran 2p 300n 0 10p
let vd = v(tp) - v(tn)
let vmx = -99
let vmn = 99
let w1 = -99
let w2 = -99
let w3 = -99
let pr = -99
meas tran vmx max vd from=220n to=300n
meas tran vmn min vd from=220n to=300n
meas tran w1 avg v(pkm) from=60n to=140n
meas tran w2 avg v(pkm) from=140n to=220n
meas tran w3 avg v(pkm) from=220n to=300n
meas tran pr avg v(pkr) from=220n to=300n
let tend = time[length(time)-1]
if (tend < 299e-9) or (vmx < 0.1) or (vmn > -0.1) or (w1 < 0.3) or (w1 > 1.2) or (w2 < 0.3) or (w2 > 1.2) or (w3 < 0.3) or (w3 > 1.2) or (pr < 0.3) or (pr > 1.2)
  echo detector: a measurement did not run in run 4
  set failed = 1
end
let d1 = w2 - w1
let d2 = w3 - w2
let pk = w3
if abs(d2) > 1e-2
  echo detector: PKM not settled in run 4
  set failed = 1
end
if abs(d1) > 5e-5
  let rat = d2/d1
  if (rat < 0) or (rat > 0.8)
    echo detector: PKM not converging in run 4
    set failed = 1
  else
    let pk = w3 - d2*d2/(d2 - d1)
  end
end
let a = (vmx - vmn)/2
set s_a4 = "$&a"
set s_pk4 = "$&pk"
set s_pr4 = "$&pr"

* ---- figures ----
let a1 = $s_a1
let a2 = $s_a2
let a3 = $s_a3
let a4 = $s_a4
let p1 = $s_pk1
let p2 = $s_pk2
let p3 = $s_pk3
let p4 = $s_pk4
let r2 = $s_pr2
let pra = $s_pra
let prb = $s_prb
* detector slope (negative: valley detection)
let slope = (p3 - p1)/(a3 - a1)
* PKM at exactly 300 mV, corrected along the slope
let p300 = p2 + slope*(0.3 - a2)
* replica: PKR(Vr) is linear; its slope from the two operating points
let rslope = (prb - pra)/0.04
let vr300 = 0.21 + (p300 - r2)/rslope
* 2f0 common mode, referred to amplitude (positive: reads as larger)
let dcm = (p4 - p2) - slope*(a4 - a2)
let cmsh = -dcm/abs(slope)
if (slope > -0.1) or (slope < -1) or (rslope > -0.3) or (rslope < -0.7)
  echo detector: implausible slope
  set failed = 1
end
if (a1 < 0.2) or (a2 < 0.2) or (a4 < 0.2) or (a3 > 0.4) or (a3 - a1 < 0.03)
  echo detector: amplitudes out of range
  set failed = 1
end
echo detector: amplitudes (V) $&a1 $&a2 $&a3 $&a4
echo detector: pkm (V) $&p1 $&p2 $&p3 $&p4, pkr (V) $&r2, pkr slope vs vr $&rslope
if $?failed = 0
  let det_gain = abs(slope)
  let vr_300_mv = vr300*1000
  let cm_shift_mv = cmsh*1000
  print det_gain
  print vr_300_mv
  print cm_shift_mv
  let pkr_slope = abs(rslope)
  let pkr_ref_mv = r2*1000
  print pkr_slope
  print pkr_ref_mv
else
  echo detector: measurement failed, no figures printed
end
.endc

.end
