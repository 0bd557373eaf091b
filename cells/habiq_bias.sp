* habiq_bias: reference currents and bias voltages of the Habiq oscillator.
* Ports: VDD VSS EN NB PB VC VB VRP VRN ENB
* 21 MOS and one HBT (kit devices only, no m= anywhere).
*
* Blocks:
*  1. EN inverter: ENB = not EN. EN low holds the PMOS gate line PG at VDD
*     (one clamp, XCLPG) and the start-up node SU at VSS (XMSUE): every PMOS
*     copy is off, so no branch carries current and every line falls to its
*     rail (NB, VC, VB, VRP, VRN, T to VSS through their own diodes and
*     resistors, PB to VDD through its diode).
*  2. PTAT core: a weak-inversion beta multiplier (MN1, MN2 = 8 x MN1, RP),
*     I_P = about n*U_T*ln(8)/RP, 10 uA at 27 C. MN1 runs at 0.5 uA a square
*     (W/L 20), deep enough in weak inversion that I_P*RP barely follows the
*     current, so Vr does not follow the resistors' corner through it. Each NMOS sits under an equal
*     cascode (MC1 a diode on MN1, MC2 on MN2, both gates at NC), so MN2's
*     drain sits at MN1's V_DS whatever VDD does (these NMOS have a large
*     drain conductance in weak inversion), with one device where a separate
*     bias stack took four.
*  3. Start-up (static, works in a .dc sweep, no capacitive kick): the weak
*     pull-up MSUP (gate ENB) raises SU; the injector MSI then draws current
*     from the PMOS diode's gate line PG into MN1's gate NG, so the core runs
*     above its operating point (several times I_P) until NB, fed by its
*     PG copy, carries its current; then the sense MSUS, an NB unit, pulls SU
*     low, MSI is off from then on (V_GS < 0), and the core comes down to
*     I_P, which at high current takes tens of ns (rising from a small
*     current in weak inversion would take far longer).
*     SU is the block's "bias runs" signal: high from enable until the NB
*     line carries its current, low from then on (and low while EN is low).
*     It is an internal net, kept by that name for a later stage that holds
*     the amplifier's output low until SU falls.
*  4. Lines: NB, the 5 uA NMOS unit diode, fed by a PTAT copy; PB, the 5 uA
*     PMOS unit diode, fed by an NB unit; VC, a replica of the tail cascode
*     (1/32 of a unit at 20 uA, the density of about 0.32 mA a unit) on RX,
*     fed by four PB units (PTAT): VC = V_GS(cascode) + I*RX tracks the NMOS
*     threshold, and the drop on RX, which stands for the tail units' drain
*     voltage, is PTAT like the tail units' V_DSAT (lower mobility hot).
*  5. Vr: the rppd string hangs from T = V_BE of the HBT diode QA (fed by
*     eight PTAT fingers, 20 uA) through RA, and a PTAT current I_J (equal to
*     I_P) enters at VRP. With R_L = 2*R1 + R0:
*       Vr = VRP - VRN = 2*R1*(V_BE + I_J*RA)/(RA + R_L)
*     V_BE's process spread (about +-7 mV) is far below a MOS V_GS's, so Vr
*     stays net CTAT with a small corner spread: 211.9 (ss_hot) to 222.9 mV
*     (ff_cold), 11.0 mV, within the old block's 211.6 to 223.1 mV and within
*     0.44 % of its value at each corner (tt 217.0, ss_cold 220.7 mV; the same
*     on the schematic and the extracted block). All resistors are rppd,
*     2 um wide: RA sets the CTAT share (the slope of Vr over T), R1 (the two
*     equal halves) the level, R0 the level of VB = (R0 + R1)*I(R1).
*     Needs the kit's HBT models (cornerHBT.lib) loaded with the MOS ones.
* Speed (every line within 0.5 % of its final value within 0.5 us of
* enable; 0.36 to 0.41 us on the extracted block, t_en 0.21 to 0.25 us): the
* PMOS copies are drawn at L = 2 um, a quarter of the gate area of 4 um units
* at the same density, so PG settles in about 0.1 us; only MP1, whose drain
* takes the supply's swing, is at 4 um; the
* string's resistors and MIMs are sized so that its slowest mode (all three
* nodes together) has a time constant near 30 ns with the lines' loads.
* No device takes a bias from outside; EN is a static CMOS input.
.subckt habiq_bias VDD VSS EN NB PB VC VB VRP VRN ENB

* ---- 1. enable inverter and the EN-low clamps ----------------------------
* minimum-length inverter, PMOS twice the NMOS width: it only drives gates (the clamps, MSUP and the EA's)
XINN ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XINP ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* PG clamp: minimum device (no current flows through it once EN is low); holds every PMOS copy off
XCLPG PG EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* ---- 2. PTAT core (beta multiplier) --------------------------------------
* MN1: 10 uA at W/L 20 (0.5 uA a square: weak inversion, so V_GS1 - V_GS2 stays near n*U_T*ln(8) and
* I_P*RP hardly moves with the current: at W/L 5 it rose 6.7 % for the 30 % more current of the bcs
* resistors, and Vr 2 % with it); W*L 80 um2 as before for V_T matching against MN2
XMN1 NG NG VSS VSS sg13_lv_nmos w=40u l=2u ng=4
* MC1: cascode diode on MN1, the same device as MC2 at the same current, so MC2's source (MN2's drain) sits at MN1's drain
XMC1 NC NC NG VSS sg13_lv_nmos w=10u l=2u ng=2
* MN2: eight times MN1 (same 10u fingers, ng=32), so V_GS1 - V_GS2 is about n*U_T*ln(8)
XMN2 D2 NG RS VSS sg13_lv_nmos w=320u l=2u ng=32
* MC2: cascode of MN2, gate on MC1's diode (NC)
XMC2 PG NC D2 VSS sg13_lv_nmos w=10u l=2u ng=2
* RP: sets I_P = V(RS)/RP, about 10 uA (68 mV in weak inversion); 2u wide, like every string resistor
* (26.4u legs with the PCell's one bend)
XRP RS VSS VSS rppd w=2u l=26.4u b=1
* MP2 (diode): four 4u/2u fingers of 2.5 uA each (W/L 2, moderate inversion); L=2u keeps PG's
* gate area small, and so its time constant
XMP2 PG PG VDD VDD sg13_lv_pmos w=16u l=2u ng=4
* MP1: the core's other half at the same W/L on L=4u: its drain (NC, two
* NMOS V_GS above VSS) takes the whole supply swing, and at L=2u it moved I_P 1.3 % over 1.08 to
* 1.32 V (0.6 % of Vr); at 4u half that, for 96 um2 more on PG (t_lines about +0.02 us). Four
* 8u fingers: with eight 4u fingers (narrow-width V_T) Vr read 0.5 % higher and spread wider
XMP1 NC PG VDD VDD sg13_lv_pmos w=32u l=4u ng=4

* ---- 3. start-up and the "bias runs" signal SU ---------------------------
* MSUP: weak pull-up (about 0.4 to 1.3 uA over the corners: minimum W, L 8u), on only while EN is high
XMSUP SU ENB VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1
* MSUS: sense, an NB unit (3 to 5 uA once NB runs, several times the pull-up): pulls SU low only then
XMSUS SU NB VSS VSS sg13_lv_nmos w=5u l=2u ng=1
* MSUE: holds SU low while EN is low (minimum device, a clamp), so MSI cannot join the PG clamp to NG
XMSUE SU ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* MSI: injector from PG into NG while SU is high (the core then runs at several times I_P, so it and
* NB's PG copy come down to their operating point from above); off (V_GS < 0) once SU is low
XMSI PG SU NG VSS sg13_lv_nmos w=2u l=0.5u ng=1

* ---- 4. NB, PB, VC ----------------------------------------------------------
* NB: two PG fingers (5 uA, PTAT) into the unit NMOS diode
XMNP NB PG VDD VDD sg13_lv_pmos w=8u l=2u ng=2
* NB unit diode: W=5u L=2u as specified for the EA's current-source units
XMNB NB NB VSS VSS sg13_lv_nmos w=5u l=2u ng=1
* PB: an NB unit sinks 5 uA from the PB diode (no cascode: the rectifiers' units copy PB, main and
* replica alike, so a few % of drain-voltage error in this current cancels between them)
XMPBN PB NB VSS VSS sg13_lv_nmos w=5u l=2u ng=1
* PB unit diode: W=5u L=2u as specified for the rectifiers' current-source units
XMPB PB PB VDD VDD sg13_lv_pmos w=5u l=2u ng=1
* VC: four PB units (20 uA) into the cascode replica; twice the current of a 10 uA replica on half
* the resistance gives the same VC at half VC's time constant (1.1 pF of cascode gates)
XMVP VC PB VDD VDD sg13_lv_pmos w=20u l=2u ng=4
* replica of the tail cascode: two 1.5u/0.13u fingers at 20 uA, 1/32 of a unit (48u) at about 0.32 mA a unit
XMCR VC VC X VSS sg13_lv_nmos w=3u l=0.13u ng=2
* RX: its PTAT drop (0.22 to 0.34 V over the corners) stands for the tail units' drain voltage
* (plus the V_GS step from 0.32 mA to the high-current end); sized for VC at ss_hot as before,
* where the cascode's headroom is least (28.05u legs with three bends, leff 115u). With the
* weak-inversion core I_P is a little less PTAT: VC 7 mV lower at ss_hot, 10 mV higher at ss_cold
XRX X VSS VSS rppd w=2u l=28.05u b=3

* ---- 5. Vr: V_BE source, PTAT current and the rppd string ------------------
* I_J: four PG fingers, a copy of MP2 (10 uA) into VRP: the PTAT part of Vr
XMSP VRP PG VDD VDD sg13_lv_pmos w=16u l=2u ng=4
* V_BE source on top of the string: eight PG fingers (20 uA, PTAT from the same accurate mirror,
* so V_BE does not follow the supply) into the HBT diode QA at node T
XMPF T PG VDD VDD sg13_lv_pmos w=32u l=2u ng=8
* QA: npn13G2 with eight emitters at 2.5 uA each; V_BE about 0.68 V (0.75 V at -40 C)
XQA T T VSS VSS npn13G2 Nx=8
* RA: sets the V_BE share of Vr against I_J*RA (the slope of Vr over T); fitted with R1 and R0 to
* the old block's Vr at the four corners (31.5u legs with five bends; 2u wide)
XRA T VRP VSS rppd w=2u l=31.5u b=5
* R1 upper and lower halves: set the level of Vr (217 mV at tt, as before); equal, so VB sits
* mid-way. Each half is two equal pieces, so the four interleave with a common centroid
* (R1P R1N R1N R1P); the string runs at twice its former current through 2u-wide resistors
* of about the former lengths: half the resistance, the same area for matching
XR1P1 VRP R1PM VSS rppd w=2u l=29.1u
XR1P2 R1PM VB VSS rppd w=2u l=29.1u
XR1N1 VB R1NM VSS rppd w=2u l=29.1u
XR1N2 R1NM VRN VSS rppd w=2u l=29.1u
* R0: sets VRN (about 0.34 V) and so VB about 0.45 V (28.5u legs with five bends)
XR0 VRN VSS VSS rppd w=2u l=28.5u b=5
* decoupling of VB, VRP, VRN: 0.25 pF each (13u x 13u). The main rectifier's gates carry about
* 5 mV of 2f0 common mode into VB through their 25 kohm resistors; 0.25 pF (about 210 ohm at
* 3 GHz) keeps VB's ripple near 0.1 mV, and VRP/VRN (only the replica's gate capacitance couples
* there) less. 1.9 pF each gave 10 uV but a string time constant of 170 ns, three times
* what the 0.5 us settle allows; with 0.25 pF the string's slowest mode is near 30 ns
XCVB VSS VB cap_cmim w=13u l=13u
XCVP VSS VRP cap_cmim w=13u l=13u
XCVN VSS VRN cap_cmim w=13u l=13u
.ends habiq_bias
