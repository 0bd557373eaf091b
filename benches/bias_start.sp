Habiq bias_start: start-up of the bias block from EN, from a slow supply ramp and from a DC sweep
* habiq_bias with estimated loads. Figures (printed as "name = number"):
*   t_en_us    : EN step from the state EN low holds (.op with EN low, zero
*                current): time from EN crossing VDD/2 until the bias current
*                stays within 5 % of its final value (the mean over the last
*                0.5 us of a 3.2 us run)
*   ramp_ratio : VDD ramped 0 -> vdd in 10 ms with EN following VDD, bias
*                current at 10.2 ms over the enable step's final value
*   dc_ratio   : .dc sweep of VDD from 0 to vdd (EN following VDD), bias
*                current at the last point over the enable step's final value
*   vr_mv      : VRP - VRN at the end of the enable run (information)
*   t_lines_us : the enable run again: time from EN crossing VDD/2 until the
*                last of NB, PB, VC, VB, VRP and VRN enters and stays within
*                0.5 % of its own final value (the mean over the last 0.5 us);
*                a line still outside that band at the end stops the deck
*                (information, no row)
* The bias current is the current into habiq_bias's own VDD pin (Vib).
.include $ROOT/cells/habiq_bias.sp

* mode 0: EN step at a steady supply; mode 1: supply ramp, EN follows VDD
.param ramp=0

* supply: steady vdd, or a 10 ms ramp from 0 (ramp=1); through 0.5 ohm
Vsup vsup 0 PWL(0 {vdd*(1-ramp)} 10m {vdd})
Rsup vsup vdd 0.5
Vib vdd vddb 0
* EN through 1 kohm: V(ens) = V(vsup) - V(Ven). ramp=0: EN low, then a step to
* vdd at 0.2 us with 1 ns edges; ramp=1 (and in .dc): EN follows VDD
Ven vsup ens PULSE({vdd*(1-ramp)} 0 200n 1n 1n 1 2)
Ren ens en 1k
* vdd as a node, to read the corner's supply in the control block
Vpar par 0 {vdd}

XB vddb 0 en nb pb vc vb vrp vrn enb habiq_bias

* estimated loads (gate capacitance of what each line drives)
* estimated load, NB: the EA's current sources, about 2.8 pF of gate (tail and second-stage units with their cascode)
Cnb nb 0 2.8p
* estimated load, PB: ten rectifier current-source units W=5u L=2u (two rectifiers x 25 uA)
Cpb pb 0 1p
* estimated load, VC: nine cascode units W=48u L=0.13u ng=8, about 0.12 pF each with overlap
Cvc vc 0 1.1p
* estimated load, VB: the main rectifier's two bias resistors and gates (about 0.4 pF each)
Cvb vb 0 0.8p
* estimated loads, VRP, VRN: the replica rectifier's gates behind their resistors
Cvrp vrp 0 0.4p
Cvrn vrn 0 0.4p
* estimated load, ENB: the EA's clamp gate, its local inverter and wiring
Cenb enb 0 60f

.control
set num_threads=1

* ---- 1. enable step (from the .op with EN low) --------------------------------
save i(vib) v(en) v(vrp) v(vrn) v(par) v(nb) v(pb) v(vc) v(vb)
tran 1n 3.2u
let ib = i(vib)
let vddv = v(par)[0]
let half = vddv/2
* a failed measure keeps an old value: start each from a value no run gives
let ibf = -1
let ten = -1
let tset = -1
let vrf = -1
meas tran ibf avg ib from=2.7u to=3.2u
meas tran ten when v(en)=half rise=1
let err = abs(ib/ibf - 1)
meas tran tset when err=0.05 cross=last
let vr = v(vrp) - v(vrn)
meas tran vrf avg vr from=2.7u to=3.2u
if ibf <= 0 | ten < 0 | tset < ten | vrf <= 0
  echo "ERROR: a measure of the enable run failed"
  quit 1
end
let ten_us = (tset - ten)*1e6
* each line's last entry into its 0.5 % band; it must hold the band over the
* final window (else the last crossing would be an exit, not an entry). No
* vector may be named lt, gt, le, ge, eq, ne: they are operators here, and the
* syntax error that follows does not stop the deck
let tl = ten
foreach ln nb pb vc vb vrp vrn
  let lv = v($ln)
  let lnf = -1
  let lnt = -1
  let lnm = -1
  meas tran lnf avg lv from=2.7u to=3.2u
  let lerr = abs(lv/lnf - 1)
  meas tran lnt when lerr=0.005 cross=last
  meas tran lnm max lerr from=2.7u to=3.2u
  if lnf <= 0 | lnt < ten | lnm < 0 | lnm >= 0.005
    echo "ERROR: line $ln: no settled final value or no entry into its 0.5 % band"
    quit 1
  end
  if lnt > tl
    let tl = lnt
  end
end
let tlines_us = (tl - ten)*1e6
set s_tl = "$&tlines_us"
let vrf_mv = vrf*1e3
set s_vdd = "$&vddv"
set s_ibf = "$&ibf"
set s_ten = "$&ten_us"
set s_vr = "$&vrf_mv"
echo "enable run: final bias current $s_ibf A"

* ---- 2. 10 ms supply ramp, EN following VDD ---------------------------------
alterparam ramp=1
reset
save i(vib)
tran 1u 10.2m
let ib = i(vib)
let ibr = -1
meas tran ibr avg ib from=10.15m to=10.2m
if ibr <= 0
  echo "ERROR: the measure of the ramp run failed"
  quit 1
end
set s_ibr = "$&ibr"
echo "ramp run: bias current at the end $s_ibr A"

* ---- 3. .dc sweep of VDD from 0 to vdd, EN following VDD ------------------------
save i(vib) v(vsup)
dc vsup 0 $s_vdd 0.005
let ib = i(vib)
let n = length(ib)
let vlast = v(vsup)[n-1]
let ibd = ib[n-1]
if abs(vlast - $s_vdd) > 0.003 | ibd <= 0
  echo "ERROR: the .dc sweep did not reach vdd"
  quit 1
end
set s_ibd = "$&ibd"
echo "dc sweep: bias current at vdd $s_ibd A"

let t_en_us = $s_ten
let ramp_ratio = $s_ibr/$s_ibf
let dc_ratio = $s_ibd/$s_ibf
let vr_mv = $s_vr
let t_lines_us = $s_tl
print t_en_us
print ramp_ratio
print dc_ratio
print vr_mv
print t_lines_us
.endc
.end
