* habiq: the top of the IP (not a listed cell): wires the four blocks.
* Ports: VDD VSS EN TP TN IOUT. The coil (coil/coil_ladder.sp) and the shunt
* are the bench's: TP and TN go to the coil's ends, its centre tap to VDD.
* The leaf cells (habiq_bias, habiq_core with the readout unit habiq_mirror
* inside its tail array, habiq_ea) are included by each deck, which signoff
* replaces with the cells it judges.
.subckt habiq VDD VSS EN TP TN IOUT
* bias: reference current, EN inverter, cascode gate VC and the Vr string
xbias VDD VSS EN NB PB VC VB VRP VRN ENB habiq_bias
* core: pair, tail (4 units under cascodes) with the readout unit, tank MIMs, main and replica rectifiers
xcore VDD VSS TP TN VT VC VB VRP VRN PB PKM PKR IOUT habiq_core
* error amplifier: PKM (main hold node) to the non-inverting input, PKR to the inverting one
xea VDD VSS PKM PKR VT NB ENB habiq_ea
.ends habiq
