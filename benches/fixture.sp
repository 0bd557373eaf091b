* Habiq bench fixture (architecture.md, section 5), read in by each
* whole-circuit deck, which adds the EN source (node en_src), the shunt
* conductance waveform (node gsh, in siemens) and the DUT (node names below).
* Each whole-circuit deck runs its transient with a 30 ps maximum step: the
* cycle peaks come from a fit of every sample of the cycle
* (benches/post/habiq_meas.py), so they no longer need the 20 ps that the
* peak's local fit needed; the readout at tt read the same line within
* 0.5 mV and 0.1 % of gain at 30 ps (doc/failures.md).
* Supply: {vdd} through a bond wire (1 nH in series with 0.2 ohm) into the
* IP's VDD pin; the coil's centre tap is fed from that on-chip VDD node, so its
* 2f0 common-mode current returns through the IP's own decoupling (in
* habiq_core) and i(vsup) is the IP's supply current plus the tank's.
Vsup vsup 0 {vdd}
Lbond vsup vbw 1n
Rbond vbw vdd 0.2
* EN through 1 kohm (the deck's source has 1 ns edges)
Ren en_src en 1k
* the coil, generated ladder, outside the IP; SUB at ground
xcoil tp vdd tn 0 coil_ladder
* the shunt: a conductance across TP-TN that follows v(gsh) (the target moving)
Bsh tp tn i = v(gsh)*v(tp,tn)
* IOUT held at 0.6 V through 100 ohm: the next stage's virtual-ground input
Vload iol 0 0.6
Rload iol iout 100
