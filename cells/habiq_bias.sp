* habiq_bias: reference currents and bias voltages of the Habiq oscillator.
* Ports: VDD VSS EN NB PB VC VB VRP VRN ENB
*
* Blocks:
*  1. EN inverter: ENB = not EN. EN low clamps every bias line, so the block
*     draws no current (NB, NC, VC at VSS; PB and the PMOS gate lines at VDD).
*  2. PTAT core: a weak-inversion beta multiplier (MN1, MN2 = 8 x MN1, RP),
*     I_P = about n*U_T*ln(8)/RP. MN2's drain is held near MN1's by the
*     cascode MC2 (gate NC), because these NMOS have a large drain
*     conductance even at long L (about 50 %/V in weak inversion): without it
*     I_P moves about 5 % over the supply range. Static start-up path that
*     works in DC (no capacitive kick): a weak pull-up MSUP (gate ENB) and a
*     sense device MSUS (gate NB) keep SU high, and with it the injectors MSI
*     (into MN1), MSI2 (into NC) and MSI3 (into B), only until NB carries its
*     current, that is until PTAT and CTAT parts both run.
*  3. CTAT current: MA carries a copy of I_P in weak inversion; the follower MB
*     holds RC across MA's V_GS, so I_C = V_GS(MA)/RC (falls with T).
*  4. Sum: PMOS copies of I_P (gate PG) and I_C (gate PC) are added in the
*     NB diode and in the NC stack. The string hangs from T = V_BE of the HBT
*     diode QA (fed by four PTAT units) through RA, and a PTAT current I_J
*     (two PTAT units) enters at VRP. With R_L = 2*R1 + R0:
*       Vr = VRP - VRN = 2*R1*(V_BE + I_J*RA)/(RA + R_L)
*     V_BE's process spread (about +-7 mV) is far below a MOS V_GS's (+-34 mV),
*     so Vr holds within about +-0.5 % over the corners. All resistors are rppd.
*     Trim: RA sets the CTAT share (the slope of Vr over T); R1 (the two equal
*     halves) the level. VB = (R0 + R1)*I(R1).
*     Needs the kit's HBT models (cornerHBT.lib) loaded with the MOS ones.
*  5. NC: two stacked NMOS unit diodes (5 uA); a unit cascode on NC puts the
*     drain of the unit under it at V_GS(NB), the NB diode's own V_DS.
*  6. PB: a cascoded NMOS unit on NB sinks 5 uA from the PMOS unit diode PB.
*  7. VC: a cascoded pair of NB units (10 uA) into a wide PMOS diode (PD); its
*     copy (weak inversion: it stays saturated with 0.14 V across it) feeds a
*     scaled replica of the tail cascode (1/32 of a unit, at the density of
*     about 0.32 mA a unit) on the resistor RX. RX carries a copy of the NB
*     current (PTAT plus CTAT, nearly flat in T, proportional to 1/R), so its
*     drop is nearly constant, and VC = V_GS(cascode) + V(RX) tracks the NMOS
*     threshold.
* No device takes a bias from outside; EN is a static CMOS input.
.subckt habiq_bias VDD VSS EN NB PB VC VB VRP VRN ENB

* ---- 1. enable inverter -------------------------------------------------
* minimum-length inverter, PMOS twice the NMOS width: it only drives gates (the clamps here and the EA's)
XINN ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XINP ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* ---- 2. PTAT core (beta multiplier) --------------------------------------
* MN1: 5 uA at W/L 5 (moderate-to-weak inversion); W*L 80 um2 for V_T matching against MN2
XMN1 NG NG VSS VSS sg13_lv_nmos w=20u l=4u ng=2
* MN2: eight times MN1 (same 10u fingers, ng=16), so V_GS1 - V_GS2 is about n*U_T*ln(8)
XMN2 D2 NG RS VSS sg13_lv_nmos w=160u l=4u ng=16
* MC2: cascode, same density as the NC stack's top unit (two 5u/2u units at 5 uA): MN2's drain sits near V_GS(NB), like MN1's
XMC2 PG NC D2 VSS sg13_lv_nmos w=10u l=2u ng=2
* RP: sets I_P = V(RS)/RP, about 5 uA; rppd like every resistor of the block
* (62u drawn with the PCell's one bend: legs l=30.365u, b=1, the model's leff 62u)
XRP RS VSS VSS rppd w=1u l=30.365u b=1
* MP2 (diode) and MP1: 1:1 PMOS mirror, two 2.5 uA units each (W/L 4; PMOS drain conductance is low, about 4 %/V at L 4u)
XMP2 PG PG VDD VDD sg13_lv_pmos w=32u l=4u ng=4
XMP1 NG PG VDD VDD sg13_lv_pmos w=32u l=4u ng=4

* start-up: MSUP weak pull-up (0.4 to 1.3 uA over the corners: minimum W, L 8u; raises SU within about 0.1 us), on only while EN is high
XMSUP SU ENB VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1
* MSUS: sense, an NB unit (5 uA once PTAT and CTAT parts both run, several times the pull-up): pulls SU low only then
XMSUS SU NB VSS VSS sg13_lv_nmos w=5u l=2u ng=1
* MSUE: holds SU low while EN is low (minimum device, a clamp)
XMSUE SU ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* MSI: injector from the PMOS diode into MN1 while SU is high; off (V_GS < 0) once the core runs
XMSI PG SU NG VSS sg13_lv_nmos w=2u l=0.5u ng=1
* MSI2: raises NC while SU is high, so MC2 conducts (MC2's gate bias comes from the core's own current); off once SU is low
XMSI2 VDD SU NC VSS sg13_lv_nmos w=1u l=0.5u ng=1
* MSI3: charges B (the CTAT loop's compensated node) while SU is high; off once SU is low
XMSI3 VDD SU B VSS sg13_lv_nmos w=1u l=0.5u ng=1

* ---- 3. CTAT current I_C = V_GS(MA)/RC -----------------------------------
* MPA: one PTAT unit (2.5 uA) feeds MA
XMPA B PG VDD VDD sg13_lv_pmos w=16u l=4u ng=2
* MA: 2.5 uA at W/L 20 (weak inversion, so V_GS falls with T); W*L 80 um2 for matching
XMA B A VSS VSS sg13_lv_nmos w=40u l=2u ng=4
* MB: follower that holds A at V_GS(MA); wide so its V_GS leaves headroom at 1.08 V
XMB PC B A VSS sg13_lv_nmos w=40u l=1u ng=4
* RC: CTAT current, about 5.5 uA at 27 C; trims the PTAT/CTAT ratio (the slope of Vr)
* (115u drawn with the PCell's three bends: legs l=27.8u, b=3, the model's leff 115u)
XRC A VSS VSS rppd w=1u l=27.8u b=3
* MPC: PMOS diode of I_C, two CTAT units (same unit geometry as the PTAT units)
XMPC PC PC VDD VDD sg13_lv_pmos w=32u l=4u ng=4
* CB: compensates the MA-MB loop (dominant pole at B, below the pole of MA's gate capacitance at A)
XCB VSS B cap_cmim w=20u l=20u

* ---- 4. string current and NB -------------------------------------------
* I_J: two PTAT units (about 5 uA) into VRP: the PTAT part of Vr
XMSP VRP PG VDD VDD sg13_lv_pmos w=32u l=4u ng=4
* V_BE source on top of the string: four PTAT units (about 10 uA) into the HBT diode QA at node T;
* QA keeps at least a few uA at -40 C, where the string draws most from T
XMPF T PG VDD VDD sg13_lv_pmos w=64u l=4u ng=8
* QA: npn13G2 with four emitters, V_BE about 0.69 V (0.78 V at -40 C), leaving 0.3 V on the PMOS at 1.08 V
XQA T T VSS VSS npn13G2 Nx=4
* RA: sets the V_BE share of Vr against I_J*RA (the slope of Vr over T)
* (163u drawn with the PCell's five bends: legs l=26.11u, b=5, the model's leff 163u)
XRA T VRP VSS rppd w=1u l=26.11u b=5
* R1 upper and lower halves: set the level of Vr (about 216 mV); equal so VB sits mid-way.
* 52.3u (50.6u before, Vr 211 mV): with the 240u rectifiers the detector bench
* needs 216 mV for 300 mV at tt, and 50.6u left the amplitude at 289 to 300 mV
* over the corners (Vr moves 0.76 % for 1 % of R1)
* Each half drawn as two equal series pieces, so the four interleave with a
* common centroid (R1P R1N R1N R1P): l=26.015u is 52.3u/2 less the model's end
* resistance of the added pair of ends (about 70 ohm, 0.136u), the same total
* value (within 0.01 % at tt and ss, 0.1 % at ff_cold)
XR1P1 VRP R1PM VSS rppd w=1u l=26.015u
XR1P2 R1PM VB VSS rppd w=1u l=26.015u
XR1N1 VB R1NM VSS rppd w=1u l=26.015u
XR1N2 R1NM VRN VSS rppd w=1u l=26.015u
* R0: sets VRN (about 0.345 V) and so VB about 0.45 V
* (165u drawn with the PCell's five bends: legs l=26.445u, b=5, the model's leff 165u)
XR0 VRN VSS VSS rppd w=1u l=26.445u b=5
* decoupling of VB, VRP, VRN (about 1.9 pF each): the rectifier gates couple 1.5 GHz in through resistors
XCVB VSS VB cap_cmim w=36u l=36u
XCVP VSS VRP cap_cmim w=36u l=36u
XCVN VSS VRN cap_cmim w=36u l=36u

* NB: one PTAT unit plus one CTAT unit (about 5 uA) into the unit NMOS diode
XMNP NB PG VDD VDD sg13_lv_pmos w=16u l=4u ng=2
XMNC NB PC VDD VDD sg13_lv_pmos w=16u l=4u ng=2
* NB unit diode: W=5u L=2u as specified for the EA's current-source units
XMNB NB NB VSS VSS sg13_lv_nmos w=5u l=2u ng=1

* ---- 5. NC cascode bias -----------------------------------------------------
* one PTAT unit plus one CTAT unit (about 5 uA, as NB) into two stacked unit diodes
XMCP NC PG VDD VDD sg13_lv_pmos w=16u l=4u ng=2
XMCC NC PC VDD VDD sg13_lv_pmos w=16u l=4u ng=2
* top diode: unit size, so a unit cascode on NC at 5 uA has the same V_GS
XMNCT NC NC NCM VSS sg13_lv_nmos w=5u l=2u ng=1
* bottom diode: unit size, so NCM = V_GS(NB) is the drain voltage the cascodes copy
XMNCB NCM NCM VSS VSS sg13_lv_nmos w=5u l=2u ng=1

* ---- 6. PB ----------------------------------------------------------------
* NMOS unit on NB sinks 5 uA from the PB diode; unit cascode on NC holds its drain at the NB diode's V_DS
XMPBN PBM NB VSS VSS sg13_lv_nmos w=5u l=2u ng=1
XMPBC PB NC PBM VSS sg13_lv_nmos w=5u l=2u ng=1
* PB unit diode: W=5u L=2u as specified for the rectifiers' current-source units
XMPB PB PB VDD VDD sg13_lv_pmos w=5u l=2u ng=1

* ---- 7. VC replica --------------------------------------------------------
* two NB units (10 uA) with two unit cascodes on NC, pulling from the PMOS diode PD
XMVN PDM NB VSS VSS sg13_lv_nmos w=10u l=2u ng=2
XMVNC PD NC PDM VSS sg13_lv_nmos w=10u l=2u ng=2
* PD diode and its copy MVP: W/L 48 keeps them near weak inversion, so MVP still works with 0.12 V across it (VC 0.96 V at 1.08 V, ss cold: about 5 % less current than at 1.2 V)
XMPD PD PD VDD VDD sg13_lv_pmos w=48u l=1u ng=8
XMVP VC PD VDD VDD sg13_lv_pmos w=48u l=1u ng=8
* replica of the tail cascode: W=1.5u L=0.13u is 1/32 of a unit (48u); at 10 uA it stands for about 0.32 mA a unit
XMCR VC VC X VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* RX: its drop stands for the tail unit's drain voltage (plus the V_GS step from 0.32 mA to the high-current end)
* (116u drawn with the PCell's three bends: legs l=28.05u, b=3, the model's leff 116u)
XRX X VSS VSS rppd w=1u l=28.05u b=3

* ---- 1b. EN-low clamps ----------------------------------------------------
* minimum devices: they only hold nodes (no current flows once EN is low)
XCLNG NG ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCLPG PG EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XCLB B ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCLPC PC EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XCLNB NB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCLNC NC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCLPB PB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XCLPD PD EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XCLVC VC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends habiq_bias

