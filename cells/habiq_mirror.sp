* habiq_mirror: readout mirror, one unit of the tail's four.
* The tail of habiq_core is four identical units MT (gate VT) each under an
* identical cascode unit (gate VC). This cell repeats one unit and its
* cascode, so I(IOUT) = I_T/4. Both lower drains (MT's and MO's) sit at
* VC - V_GS(cascode), independent of CS in the core and of the IOUT node,
* so the ratio holds whatever CS and IOUT do.
* VDD is a port of the ring only: no device here connects to it or needs it.
* IOUT sinks current: the load (the next stage's virtual-ground input) sources it.
.subckt habiq_mirror VDD VSS VT VC IOUT
* tail unit, identical to one of the core's four MT units (W=64u L=0.5u ng=8): same size so the ratio is 1/4
XMO  mo VT VSS VSS sg13_lv_nmos w=64u l=0.5u ng=8
* cascode unit, identical to one of the core's four cascode units (W=48u L=0.13u ng=8): same V_GS so MO's drain sits where MT's does
XMOC IOUT VC mo VSS sg13_lv_nmos w=48u l=0.13u ng=8
* estimated wire load on the internal node between the tail unit and its cascode
Cmo mo VSS 10f
.ends habiq_mirror
