Habiq ea_loop: phase margin of the error amplifier alone in its unity-gain loop
* habiq_ea with OUT fed back to INN through the break point x -> y: a 0 V
* ammeter Vx from OUT to x, a series voltage source Vinj from x to y, and y
* wired to INN; a current source Iinj into x. Tian's two injections at one
* break point give the loop gain whatever the impedances on either side:
*   run 1 (kv=1, ki=0): Vinj AC 1 V, Tv = -v(x)/v(y)
*   run 2 (kv=0, ki=1): Iinj AC 1 A into x, Ti = i(into the amplifier's
*        output)/i(into the load) = -i(Vx)/i(Vinj)
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)
* (the benches' stability bench combines its transient tones the same way).
* A single voltage injection reads T = -v(out)/v(inn) only while the
* amplifier's output impedance is far below the input side's at the unity
* crossing; at 3 to 5 MHz the 2.5 pF hold cap on INN is 13 to 21 kohm, the
* output about 1 kohm, so that ratio nears 0.1 and the single reading errs
* by some degrees.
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
.include $ROOT/cells/habiq_ea.sp

* run 1: voltage injection (kv=1, ki=0); run 2: current injection (kv=0, ki=1)
.param kv=1 ki=0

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

* the loop: out -> Vx (ammeter) -> x -> Vinj -> y = inn; Iinj into x
Vx out x 0
Vinj x inn DC 0 AC {kv}
Iinj 0 x DC 0 AC {ki}

.control
set num_threads=1
* a failed measure keeps an old value: start each from a value no run gives
let ugf = -1
let phu = 1000

* ---- run 1: voltage injection ------------------------------------------------
ac dec 20 10 1g
let tv = -v(x)/v(inn)
set s_plot1 = $curplot
* ---- run 2: current injection --------------------------------------------------
alterparam kv=0
alterparam ki=1
reset
ac dec 20 10 1g
let ti = -i(vx)/i(vinj)
let tv = {$s_plot1}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let gain_db = tdb[0]
meas ac ugf when tdb=0 fall=1
if ugf <= 0
  echo "ERROR: |T| does not cross 1 in the sweep"
  quit 1
end
set s_ugf = "$&ugf"
meas ac phu find tph at=$s_ugf
if phu > 360 | phu < -360
  echo "ERROR: the phase at the unity crossing was not measured"
  quit 1
end
let pm_deg = 180 + phu
let ugf_mhz = ugf/1e6
print pm_deg
print ugf_mhz
print gain_db
.endc
.end
