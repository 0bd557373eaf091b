* habiq_ea: two-stage Miller error amplifier of the amplitude loop.
* INP (non-inverting) takes the main detector's hold node PKM, INN the
* replica's hold node PKR; OUT drives the tail gate VT (about 1.5 pF of gate,
* designed for 2 pF). NB is the gate voltage of the bias block's diode unit
* (sg13_lv_nmos W=5u L=2u at 5 uA, source at VSS); the tail and the output
* sink are built from fingers of that unit (W=5u per finger, L=2u); the
* sink's upper (cascode) part XM7C is not a unit multiple.
* ENB high (VDD) holds OUT at VSS and turns the output device off;
* ENB low is normal operation. At enable a start-up kick (XMKD) pulls d1
* down until OUT passes about 0.15 to 0.2 V (below every corner's settled VT
* and the tail's start of oscillation), so the first stage's small error
* current no longer has to discharge the Miller cap from VDD and then
* ramp OUT from VSS (about 1 us of the 1.7 us start at ss_hot, 200 ohm); it
* needs no bias current and is off in normal operation.
*
* Bias: tail 9 units (about 45 uA), so 22.5 uA per input device; second
* stage about 78 uA. Supply current about 120 to 125 uA at typical.
* Load on NB: about 2.8 pF of gate (XMT, XM7, XM7C).
* First stage: NMOS pair XM1/XM2, PMOS mirror XM3 (diode, INN side) and XM4;
* its output d1 (INP side) drives XM6, so OUT rises when INP rises.
* Compensation: Miller cap from d1 to OUT through the nulling resistor XRZ.
*
.subckt habiq_ea VDD VSS INP INN OUT NB ENB
*
* ---- first stage ----
* input pair: W*L = 315 um^2 each for the offset share (sigma about 0.3 mV
* input-referred for the pair alone); W/L = 3.9 puts them in moderate
* inversion (gm/Id about 10 at 22.5 uA), which keeps slew/UGF = I_tail/gm1
* high enough for 2 V/us at 2.5 MHz; 14 fingers of 2.5 um (inside the
* model's width range): each device is drawn as two equal halves of 7 fingers
* in a cross-coupled quad (common centroid), which 7 fingers of 5 um, an odd
* count, could not give
XM1 d1 INP tail VSS sg13_lv_nmos w=35u l=9u ng=14
XM2 dm INN tail VSS sg13_lv_nmos w=35u l=9u ng=14
* mirror load: W/L = 60 keeps |Vgs| low (about 0.45 V at typical), which
* leaves the input pair in saturation up to about 0.8 V common mode at
* VDD 1.08 V and 85 C; W*L = 240 um^2 keeps its input-referred offset share
* near 0.3 mV although gm_load/gm_in is about 1.6; L = 2 um keeps the mirror
* pole near 18 MHz, which the nulling resistor's zero offsets
XM3 dm dm VDD VDD sg13_lv_pmos w=120u l=2u ng=24
XM4 d1 dm VDD VDD sg13_lv_pmos w=120u l=2u ng=24
* tail: 9 fingers of the bias unit (ratio 9 to the 5 uA diode), 45 uA;
* slew = 45 uA / 10 pF = 4.5 V/us
XMT tail NB VSS VSS sg13_lv_nmos w=45u l=2u ng=9
*
* ---- second stage ----
* output device: W/L = 210 = 60 x 3.5, the load's W/L times the current
* ratio (78 uA / 22.5 uA), so that its |Vgs| equals the mirror's and the
* first stage sits balanced (no systematic offset); gm about 1.3 mS for a
* second pole well above 20 MHz on 2 pF; L = 1 um for output resistance
XM6 OUT d1 VDD VDD sg13_lv_pmos w=210u l=1u ng=42
* output current sink, self-cascoded: the lower device XM7 is 22 fingers of
* the bias unit; the upper device XM7C (same gate, W/L 4x the lower's, L = 1 um
* to keep the gate load on NB small) holds the lower one near the edge of
* saturation and raises the output resistance about 3x (the kit's NMOS has an
* Early voltage of only 2 to 4 V at any L). The pair sinks about 0.7 unit
* currents per lower finger: about 78 uA, 3.5x the input device current, the
* ratio XM6 is sized for. Slew down = 78 uA / 2 pF, far above the first
* stage's limit
XM7C OUT NB m7 VSS sg13_lv_nmos w=220u l=1u ng=44
XM7 m7 NB VSS VSS sg13_lv_nmos w=110u l=2u ng=22
*
* ---- compensation ----
* nulling resistor about 2.0 kOhm (1/gm6 is 0.7 to 0.9 kOhm): the left-half-
* plane zero 1/(2 pi Cc (Rz - 1/gm6)) stays near 13 MHz with the 10 pF Miller
* cap (1.6 kOhm with the earlier 14.9 pF), offsetting the mirror pole doublet
XRZ d1 x VSS rppd w=1u l=7.4u
* Miller cap 2 x 5.0 pF = 10 pF (each under the 8 pF instance limit):
* UGF = gm1/(2 pi Cc) about 3.4 MHz at typical (the amplifier in its own
* unity-gain loop, ea_loop); the amplitude loop crosses unity at about 3 MHz
* (ss_hot, 200 ohm) to 9.5 MHz (ff_cold, 600 ohm) with 65 deg of phase
* margin at the latter. 14.9 pF gave 78 deg there but a loop half as fast at
* ss_hot, which every run's settling waited for; 7.5 pF left 54 deg at
* ff_cold, 600 ohm (doc/failures.md). Bottom plate (MINUS) at OUT
XCC1 x OUT cap_cmim w=57.7u l=57.7u
XCC2 x OUT cap_cmim w=57.7u l=57.7u
*
* ---- enable ----
* pull-down holding OUT at VSS while ENB is high, sized to discharge 2 pF
* and the Miller cap: OUT is below 50 mV about 40 ns after ENB rises;
* L = 0.5 um keeps its leakage negligible when off
XMEN OUT ENB VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1
* local inverter of ENB (minimum-size logic devices, no static current)
XINP enl ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINN enl ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* pull-up on the output device's gate while disabled, so XM6 does not fight
* the pull-down even if NB is still alive (it overpowers the 45 uA tail: d1
* stays within about 0.1 V of VDD); it also recharges the Miller cap on disable;
* L = 0.5 um keeps its off leakage negligible on the high-impedance node d1
XMPU d1 enl VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
*
* ---- start-up kick ----
* weak pull-up of the kick node ks (0.4 to 1.3 uA over the corners, as the
* bias block's MSUP): on only while EN is high, needs no bias current
XMKP ks ENB VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1
* holds ks low while EN is low (minimum device, a clamp): no kick, no current
XMKE ks ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* VT sense, one finger of a tail unit (8u/0.5u, so it tracks the tail's
* threshold): pulls ks low once OUT passes 0.14 V (ss_hot) to 0.21 V
* (ff_cold), at least 0.15 V below the lowest settled VT (0.365 V, ff_cold,
* 600 ohm), where ks sits at a few mV
XMKV ks OUT VSS VSS sg13_lv_nmos w=8u l=0.5u ng=1
* kick: while ks is high it sinks 60 to 170 uA from d1 (several times the
* first stage's 45 uA, before NB exists too), so XM6 lifts OUT within about
* 0.1 us; the Miller cap pulls d1 back up as OUT rises, so OUT stops near the
* sense's level; L = 0.5 um keeps its off leakage on d1 below 1 nA
XMKD d1 ks VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends habiq_ea
