* The node voltages that benches/post/meas.py judges for device stress (the
* pair XM1/XM2 and both rectifiers of habiq_core), as vectors named for the
* record; read in by the start-up and step decks' control sections after
* their transient, which saves these nodes of the DUT instance xdut.
let vtp = v(tp)
let vtn = v(tn)
let vcs = v(xdut.xcore.cs)
let vgp = v(xdut.xcore.gp)
let vgn = v(xdut.xcore.gn)
let vpkm = v(xdut.pkm)
let vpkr = v(xdut.pkr)
let vvrp = v(xdut.vrp)
let vvrn = v(xdut.vrn)
