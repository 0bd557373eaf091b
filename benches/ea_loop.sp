Habiq ea_loop: phase margin of the error amplifier alone in its unity-gain loop
* habiq_ea with OUT fed back to INN through a series voltage injection Vinj
* (AC 1 V from the output side "out" to the input side "inn"). With INP held,
* the loop gain is T = -v(out)/v(inn). That ratio is the loop gain only while
* the impedance looking back into the amplifier's output (Zs, at "out") is far
* below the impedance looking into the input side (Zl, at "inn"): run 2 checks
* it at the unity crossing (zs_zl, the ratio of the two magnitudes; the deck
* fails above 0.1).
* Loads as in the circuit:
*   OUT: the gates of the core's five tail units (4 tail units and the readout
*        unit, each sg13_lv_nmos W=64u L=0.5u ng=8), sources at VSS, drains
*        held at 0.25 V as the cascodes hold them (the cascodes' gates are on
*        VC, not on OUT, so they are not drawn here);
*   INP: the main hold node, 2.5 pF hold cap (cap_cmim 40.8u x 40.8u) to VSS,
*        held at 0.676 V (the hold nodes' settled level) through the hold
*        node's small-signal output resistance n*U_T/I = 1.4 kohm (25 uA
*        rectifier);
*   INN: the replica hold node's 2.5 pF cap; its DC level comes through the
*        loop (OUT to INN).
* NB comes from a bias unit as the bias block gives it: an NMOS diode W=5u
* L=2u fed with 5 uA. ENB at VSS (enabled).
* Figures (printed as "name = number"):
*   pm_deg     phase margin: 180 deg + phase of T at |T| = 1
*   ugf_mhz    the unity crossing of |T| (MHz)
*   gain_db    |T| at 10 Hz, the DC loop gain (dB)
*   zs_zl      |Zs|/|Zl| at the unity crossing (information; must be < 0.1)
.include $ROOT/cells/habiq_ea.sp

* run 1 (brk=0): loop closed through Vinj; run 2 (brk=1): loop opened for AC
* (Lbrk passes DC only, Cbrk grounds INN for AC), test current into OUT
.param brk=0

Vdd vdd 0 {vdd}
Venb enb 0 0
* the bias block's diode unit (sg13_lv_nmos W=5u L=2u) at 5 uA gives NB
Inb vdd nb 5u
XMB nb nb 0 0 sg13_lv_nmos w=5u l=2u ng=1
* main hold node: 1.4 kohm output resistance to its settled level, 2.5 pF
Vhp hp 0 0.676
Rhp hp inp 1.4k
XCHP inp 0 cap_cmim w=40.8u l=40.8u
* replica hold node: its 2.5 pF hold cap
XCHN inn 0 cap_cmim w=40.8u l=40.8u

XEA vdd 0 inp inn out nb enb habiq_ea

* tail array gates: five tail units, drains held at 0.25 V
Vtd td 0 0.25
XT1 td out 0 0 sg13_lv_nmos w=64u l=0.5u ng=8
XT2 td out 0 0 sg13_lv_nmos w=64u l=0.5u ng=8
XT3 td out 0 0 sg13_lv_nmos w=64u l=0.5u ng=8
XT4 td out 0 0 sg13_lv_nmos w=64u l=0.5u ng=8
XT5 td out 0 0 sg13_lv_nmos w=64u l=0.5u ng=8

* the loop: out -> Vinj -> Lbrk -> inn (Lbrk 1 pH in run 1, 1 GH in run 2)
Vinj out j DC 0 AC {1-brk}
Lbrk j inn {1e-12 + brk*1e9}
Cbrk inn 0 {1e-18 + brk*1}
Itest 0 out DC 0 AC {brk}

.control
set num_threads=1
* a failed measure keeps an old value: start each from a value no run gives
let ugf = -1
let phu = 1000
let zl = -1000
let zs = -1000

* ---- run 1: voltage injection, loop closed -----------------------------------
ac dec 20 10 1g
let t = -v(out)/v(inn)
let tdb = db(t)
let tph = 180/pi*cph(t)
let zin = v(inn)/i(vinj)
let zldb = db(zin)
let gain_db = tdb[0]
meas ac ugf when tdb=0 fall=1
if ugf <= 0
  echo "ERROR: |T| does not cross 1 in the sweep"
  quit 1
end
set s_ugf = "$&ugf"
meas ac phu find tph at=$s_ugf
meas ac zl find zldb at=$s_ugf
if phu > 360 | phu < -360 | zl < -900
  echo "ERROR: the phase or the input side's impedance at the unity crossing was not measured"
  quit 1
end
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
set s_pm = "$&pm_deg"
set s_ugfm = "$&ugf_mhz"
set s_gain = "$&gain_db"
set s_zl = "$&zl"

* ---- run 2: loop opened for AC, output impedance of the amplifier ------------
alterparam brk=1
reset
ac dec 20 10 1g
let zout = v(out)
let zsdb = db(zout)
meas ac zs find zsdb at=$s_ugf
if zs < -900
  echo "ERROR: the output impedance was not measured"
  quit 1
end
let zs_zl = 10^((zs - $s_zl)/20)
if zs_zl > 0.1
  echo "ERROR: Zs/Zl at the unity crossing is above 0.1: T = -v(out)/v(inn) does not hold"
  quit 1
end

let pm_deg = $s_pm
let ugf_mhz = $s_ugfm
let gain_db = $s_gain
print pm_deg
print ugf_mhz
print gain_db
print zs_zl
.endc
.end
