* habiq_core: LC loss-readout oscillator core (IHP SG13G2)
* Cross-coupled NMOS pair, cascoded tail (four unit stacks), cap_cmim tank,
* main rectifier (AC-coupled to the tank) and its replica (driven by VRP/VRN).
*
* habiq_rect: PMOS valley detector. Two source followers, each in its own
* n-well with bulk tied to source (OUT), conduct at the valleys of their gates;
* a PMOS current source from VDD charges the hold node OUT; cap_cmim hold cap.
* Larger swing on G1/G2 lowers OUT.

.subckt habiq_rect VDD VSS G1 G2 OUT PB
* valley detector devices, RF (non-quasi-static) model: the conduction window
* is about 150 ps, so L stays short; W sets W*L = 24 um^2 for matching
XMR1 VSS G1 OUT OUT sg13_lv_pmos w=120u l=0.2u ng=24 rfmode=1 $ L=0.2u follows the 150 ps window; W=120u gives W*L=24 um^2 (matching) and weak-to-moderate inversion at 25 uA; 5 um fingers keep gate resistance low
XMR2 VSS G2 OUT OUT sg13_lv_pmos w=120u l=0.2u ng=24 rfmode=1 $ same as XMR1 (matched pair, one per tank side)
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
CWOUT OUT VSS 10f $ estimated wire load (hold node: rectifier sources, current sources, hold cap, route to the port)
.ends habiq_rect

.subckt habiq_core VDD VSS TP TN VT VC VB VRP VRN PB PKM PKR
* ---- cross-coupled pair ----
XM1 TP TN CS VSS sg13_lv_nmos w=120u l=0.13u ng=24 $ Vov about 105 mV at 1.55 mA per side: wider than Vov 140 mV (80u) because the short-channel pair's describing function drifts with I_T and bows the readout; about 0.16 pF differential; 5 um fingers
XM2 TN TP CS VSS sg13_lv_nmos w=120u l=0.13u ng=24 $ matched to XM1
* ---- tail: four unit stacks (current unit under cascode unit); the readout
* mirror copies exactly one stack ----
XMT1 D1 VT VSS VSS sg13_lv_nmos w=64u l=0.5u ng=8 $ tail unit: L=0.5u for output resistance and matching with the mirror, V_DSAT <= 0.15 V at 0.9 mA
XMT2 D2 VT VSS VSS sg13_lv_nmos w=64u l=0.5u ng=8 $ tail unit 2 of 4
XMT3 D3 VT VSS VSS sg13_lv_nmos w=64u l=0.5u ng=8 $ tail unit 3 of 4
XMT4 D4 VT VSS VSS sg13_lv_nmos w=64u l=0.5u ng=8 $ tail unit 4 of 4
XMC1 CS VC D1 VSS sg13_lv_nmos w=48u l=0.13u ng=8 $ cascode unit: short L for low V_GS and small capacitance at CS; holds D1 near VC - V_GS
XMC2 CS VC D2 VSS sg13_lv_nmos w=48u l=0.13u ng=8 $ cascode unit 2 of 4
XMC3 CS VC D3 VSS sg13_lv_nmos w=48u l=0.13u ng=8 $ cascode unit 3 of 4
XMC4 CS VC D4 VSS sg13_lv_nmos w=48u l=0.13u ng=8 $ cascode unit 4 of 4
* ---- tank capacitor: two equal MIMs, opposite orientation, so each tank
* node carries one top plate and one bottom plate ----
XCT1 TP TN cap_cmim w=10.7u l=10.7u $ 114 um^2 = 0.172 pF; with XCT2 0.34 pF differential: the rest of the tank after pair, rectifiers and wiring, sets 1.5 GHz
XCT2 TN TP cap_cmim w=10.7u l=10.7u $ mirror of XCT1 (PLUS at TN) for symmetry
CBT1 TN VSS 2f $ estimated bottom-plate capacitance of XCT1 (about 1% of the MIM)
CBT2 TP VSS 2f $ estimated bottom-plate capacitance of XCT2 (about 1% of the MIM)
* ---- main rectifier, AC-coupled to the tank ----
XCCP GP TP cap_cmim w=32.7u l=32.7u $ Cc = 1.6 pF: g = Cc/(Cc + C_gate) about 0.92 with 0.13 pF of rectifier gate; bottom plate on the tank side keeps g high
XCCN GN TN cap_cmim w=32.7u l=32.7u $ matched to XCCP
CBCP TP VSS 16f $ estimated bottom-plate capacitance of XCCP (about 1% of the MIM)
CBCN TN VSS 16f $ estimated bottom-plate capacitance of XCCN (about 1% of the MIM)
XRBP GP VB VSS rhigh w=0.5u l=15.5u $ about 50 kohm gate bias to VB: loads the tank by g^2/R = 16 uS per side (8 uS differential, 0.5% of the coil's 1.63 mS); R*(Cc+Cg) = 90 ns
XRBN GN VB VSS rhigh w=0.5u l=15.5u $ matched to XRBP
XRM VDD VSS GP GN PKM PB habiq_rect $ main rectifier
* ---- replica rectifier: identical subcircuit, gates driven by the string ----
XRR VDD VSS VRP VRN PKR PB habiq_rect $ replica: VRN = VB - Vr/2 conducts, VRP = VB + Vr/2 is off
* ---- estimated wire loads ----
CWTP TP VSS 40f $ estimated wire load (tank node: pair drains, MIMs, coupling caps, route to the pad)
CWTN TN VSS 40f $ estimated wire load (tank node, mirror of TP)
CWGP GP VSS 10f $ estimated wire load (main rectifier gate node)
CWGN GN VSS 10f $ estimated wire load (main rectifier gate node)
CWCS CS VSS 20f $ estimated wire load (pair common source to the four cascodes)
CWVT VT VSS 20f $ estimated wire load (tail gate line over four units)
.ends habiq_core
