* Habiq bench fixture (architecture.md, section 5), read in by each
* whole-circuit deck, which adds the EN source (node en_src), the shunt
* conductance waveform (node gsh, in siemens) and the DUT (node names below).
* Supply: {vdd} through 0.5 ohm; the coil's centre tap is fed from the same VDD
* node, so i(vsup) is the IP's supply current plus the tank's.
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
* EN through 1 kohm (the deck's source has 1 ns edges)
Ren en_src en 1k
* the coil, generated ladder, outside the IP; SUB at ground
xcoil tp vdd tn 0 coil_ladder
* the shunt: a conductance across TP-TN that follows v(gsh) (the target moving)
Bsh tp tn i = v(gsh)*v(tp,tn)
* IOUT held at 0.6 V through 100 ohm: the next stage's virtual-ground input
Vload iol 0 0.6
Rload iol iout 100
