* habiq_core: LC loss-readout oscillator core (IHP SG13G2), the drawn block
* (layout/core.py). Cross-coupled NMOS pair, cascoded tail (four unit stacks)
* with the readout unit as a fifth stack (habiq_mirror), cap_cmim tank, main
* rectifier (AC-coupled to the tank) and its replica (driven by VRP/VRN),
* and the IP's own VDD decoupling (thin-oxide MOS capacitors, a damped branch).
* No estimated wire loads: the extraction of the drawn core supplies them.
*
* habiq_rect: PMOS valley detector. Two source followers, each in its own
* n-well with bulk tied to source (OUT), conduct at the valleys of their gates;
* a PMOS current source from VDD charges the hold node OUT; cap_cmim hold cap.
* Larger swing on G1/G2 lowers OUT.

.subckt habiq_rect VDD VSS G1 G2 OUT PB
* valley detector devices, RF (non-quasi-static) model: the conduction window
* is about 150 ps, so L stays short; W sets W*L = 48 um^2 for matching
XMR1 VSS G1 OUT OUT sg13_lv_pmos w=240u l=0.2u ng=48 rfmode=1 $ L=0.2u follows the 150 ps window (no longer L allowed); W=240u gives W*L=48 um^2, so its V_T share of the offset is 0.32 mV a device (half the area left 2.68 mV sigma of A); weak inversion at 25 uA; 5 um fingers keep gate resistance low
XMR2 VSS G2 OUT OUT sg13_lv_pmos w=240u l=0.2u ng=48 rfmode=1 $ same as XMR1 (matched pair, one per tank side)
* hold-node current source: five unit devices, each a copy of the bias
* block's diode-connected W=5u L=2u PMOS at 5 uA, so 25 uA in all
XMS1 OUT PB VDD VDD sg13_lv_pmos w=5u l=2u ng=1 $ unit current source 5 uA; L=2u >= 1u and copies the bias diode exactly
XMS2 OUT PB VDD VDD sg13_lv_pmos w=5u l=2u ng=1 $ unit 2 of 5 (25 uA total, W*L = 50 um^2 >= 25 for matching)
XMS3 OUT PB VDD VDD sg13_lv_pmos w=5u l=2u ng=1 $ unit 3 of 5
XMS4 OUT PB VDD VDD sg13_lv_pmos w=5u l=2u ng=1 $ unit 4 of 5
XMS5 OUT PB VDD VDD sg13_lv_pmos w=5u l=2u ng=1 $ unit 5 of 5
* hold capacitor: 25 uA / 2.5 pF = 10 V/us keeps the hold-node pole >= 40 MHz
XCH OUT VSS cap_cmim w=40.8u l=40.8u $ 1665 um^2 * 1.5 fF/um^2 = 2.5 pF hold cap
* the hold cap's bottom plate (MINUS) sits on VSS, so its substrate
* capacitance lies between VSS and substrate and loads no signal node
.ends habiq_rect

* habiq_mirror: the readout unit, one stack of the tail's four. Both lower
* drains (the tail units' and this one's) sit at VC - V_GS(cascode), whatever
* CS in the core and the IOUT node do, so I(IOUT) = I_T/4. Drawn inside the
* core's tail array (five identical stacks, common centroid with dummies).
* VDD is a port for the ring only: no device here connects to it.
* IOUT sinks current: the load (the next stage's virtual-ground input) sources it.
.subckt habiq_mirror VDD VSS VT VC IOUT
XMO mo VT VSS VSS sg13_lv_nmos w=64u l=0.5u ng=8 $ identical to one tail unit XMT1..4 (same size and orientation), so the ratio is 1/4
XMOC IOUT VC mo VSS sg13_lv_nmos w=48u l=0.13u ng=8 $ identical to one cascode unit XMC1..4: same V_GS, so mo sits where the tail drains do
.ends habiq_mirror

.subckt habiq_core VDD VSS TP TN VT VC VB VRP VRN PB PKM PKR IOUT
* ---- cross-coupled pair ----
XM1 TP TN CS VSS sg13_lv_nmos w=240u l=0.13u ng=48 $ W=240u (Vov about 75 mV at 0.8 mA a side): the pair's describing function falls with Vov/A, and at 120u the readout gain moved from 138 (ss_cold) to 150 uA/mS (ss_hot); at 240u 130 to 136 (doc/failures.md); about 0.32 pF differential, the tank MIM takes the rest; 5 um fingers
XM2 TN TP CS VSS sg13_lv_nmos w=240u l=0.13u ng=48 $ matched to XM1
* ---- tail: four unit stacks (current unit under cascode unit); the readout
* unit (habiq_mirror, a fifth identical stack) sits in the same array at its
* centre; every unit's source goes up to the VSS plane by its own two equal
* via stacks, so each unit sees the same return and the plane's drop, nearly
* linear across the array, cancels about the centre; the four tail units'
* drains are one node DT (a Metal2 line joins the stacks' links past the
* readout unit): in parallel at one node they sit where four separate ones
* sat (same VT, VC and currents), and the extraction then merges them into one
* tail device and one cascode, each evaluated once a time point instead of
* four times (the kit's PSP model has no bypass) ----
XMT1 DT VT VSS VSS sg13_lv_nmos w=64u l=0.5u ng=8 $ tail unit: L=0.5u for output resistance and matching with the mirror, V_DSAT <= 0.15 V at 0.9 mA
XMT2 DT VT VSS VSS sg13_lv_nmos w=64u l=0.5u ng=8 $ tail unit 2 of 4
XMT3 DT VT VSS VSS sg13_lv_nmos w=64u l=0.5u ng=8 $ tail unit 3 of 4
XMT4 DT VT VSS VSS sg13_lv_nmos w=64u l=0.5u ng=8 $ tail unit 4 of 4
XMC1 CS VC DT VSS sg13_lv_nmos w=48u l=0.13u ng=8 $ cascode unit: short L for low V_GS and small capacitance at CS; holds DT near VC - V_GS
XMC2 CS VC DT VSS sg13_lv_nmos w=48u l=0.13u ng=8 $ cascode unit 2 of 4
XMC3 CS VC DT VSS sg13_lv_nmos w=48u l=0.13u ng=8 $ cascode unit 3 of 4
XMC4 CS VC DT VSS sg13_lv_nmos w=48u l=0.13u ng=8 $ cascode unit 4 of 4
* ---- tank capacitor: two equal MIMs, opposite orientation, so each tank
* node carries one top plate and one bottom plate ----
XCT1 TP TN cap_cmim w=8.6u l=8.6u $ 74 um^2 = 0.11 pF; with XCT2 0.22 pF differential: the rest of the tank (0.59 pF) after pair, rectifiers behind Cc and the extracted wiring; 7.6u gave 1.556 GHz on the extracted core at tt, 8.6u sets 1.5 GHz
XCT2 TN TP cap_cmim w=8.6u l=8.6u $ mirror of XCT1 (PLUS at TN) for symmetry
* ---- readout: the fifth stack of the tail array, I(IOUT) = I_T/4 ----
XMIR VDD VSS VT VC IOUT habiq_mirror $ readout unit: one tail unit under one cascode unit
* ---- main rectifier, AC-coupled to the tank ----
XCCP GP TP cap_cmim w=46.2u l=46.2u $ Cc = 3.2 pF: g = Cc/(Cc + C_gate) about 0.92 with 0.26 pF of rectifier gate (240u); bottom plate on the tank side keeps g high
XCCN GN TN cap_cmim w=46.2u l=46.2u $ matched to XCCP
XRBP GP VB VSS rhigh w=0.5u l=7.75u $ about 25 kohm gate bias to VB: R*(Cc+Cg) = 90 ns as before Cc doubled; loads the tank by g^2/R = 34 uS per side (17 uS differential, 1% of the coil's 1.63 mS, a constant the readout's offset G0 holds)
XRBN GN VB VSS rhigh w=0.5u l=7.75u $ matched to XRBP
XRM VDD VSS GP GN PKM PB habiq_rect $ main rectifier
* ---- replica rectifier: identical subcircuit, gates driven by the string ----
XRR VDD VSS VRP VRN PKR PB habiq_rect $ replica: VRN = VB - Vr/2 conducts, VRP = VB + Vr/2 is off
* ---- VDD decoupling: VDD comes through a bond wire (1 nH, 0.2 ohm) and
* feeds the coil's centre tap. Ca = 20 pF directly, plus Cb = 40 pF in
* series with Rb = 4 ohm (two equal halves, 20 pF + 8 ohm each): the
* package resonance near 0.7 GHz (below f0/2) peaks at about 10 ohm (Q about
* 2.5), and VDD's impedance at 2f0 = 3 GHz is about 2.2 ohm, 13 times below
* the coil's 29 ohm common-mode impedance (with these devices' kit models:
* 10.6 ohm at 0.70 GHz, 2.19 ohm at 3 GHz). Thin-oxide NMOS in inversion,
* L = 2u (channel RC far above 3 GHz), 7 um fingers: 4.94 pF a row at 1.2 V
* (kit model, 12.6 fF/um^2), gate leakage 0.31 uA a row at 1.32 V, 27 C ----
XCA1 VSS VDD VSS VSS sg13_lv_nmos w=196u l=2u ng=28 $ Ca row 1 of 4 (4 x 4.94 pF = 19.8 pF, the direct branch); gate on VDD, source, drain, bulk on VSS
XCA2 VSS VDD VSS VSS sg13_lv_nmos w=196u l=2u ng=28 $ Ca row 2 of 4
XCA3 VSS VDD VSS VSS sg13_lv_nmos w=196u l=2u ng=28 $ Ca row 3 of 4
XCA4 VSS VDD VSS VSS sg13_lv_nmos w=196u l=2u ng=28 $ Ca row 4 of 4
XCB1 VSS DB1 VSS VSS sg13_lv_nmos w=196u l=2u ng=28 $ Cb row 1 of 8 (8 x 4.94 pF = 39.5 pF, the damped branch; left half, gates on DB1)
XCB2 VSS DB1 VSS VSS sg13_lv_nmos w=196u l=2u ng=28 $ Cb row 2 of 8 (left half)
XCB3 VSS DB1 VSS VSS sg13_lv_nmos w=196u l=2u ng=28 $ Cb row 3 of 8 (left half)
XCB4 VSS DB1 VSS VSS sg13_lv_nmos w=196u l=2u ng=28 $ Cb row 4 of 8 (left half)
XCB5 VSS DB2 VSS VSS sg13_lv_nmos w=196u l=2u ng=28 $ Cb row 5 of 8 (right half, gates on DB2)
XCB6 VSS DB2 VSS VSS sg13_lv_nmos w=196u l=2u ng=28 $ Cb row 6 of 8 (right half)
XCB7 VSS DB2 VSS VSS sg13_lv_nmos w=196u l=2u ng=28 $ Cb row 7 of 8 (right half)
XCB8 VSS DB2 VSS VSS sg13_lv_nmos w=196u l=2u ng=28 $ Cb row 8 of 8 (right half)
XRB1 VDD DB1 VSS rsil w=5u l=4.4u $ Rb half: 7.94 ohm at tt (kit model, 7 ohm/sq + heads); with XRB2 3.97 ohm in series with Cb, the damping that sets Q about 2.5
XRB2 VDD DB2 VSS rsil w=5u l=4.4u $ Rb half of the right half, matched to XRB1
.ends habiq_core
