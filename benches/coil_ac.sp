Habiq coil_ac: the coil ladder's differential admittance, 1.2 to 8 GHz
* A block run of the model (model/bench.py), not a row's bench. The generated
* ladder (coil/coil_ladder.sp) as the oscillator sees it: its centre tap CT
* at AC ground (the supply), SUB at ground, 1 A of AC current between P1 and
* P2, from 1.2 GHz to past the fifth harmonic of the oscillation (the model
* takes the tank's harmonic impedances from it). Writes coil_ac.txt: frequency, real and imaginary parts of
* v(p1) - v(p2) (the differential impedance, ohm).
.include $ROOT/coil/coil_ladder.sp
xcoil p1 0 p2 0 coil_ladder
Iac p2 p1 dc 0 ac 1
.control
set num_threads=1
ac lin 2721 1.2g 8g
let zd = v(p1) - v(p2)
let zr = real(zd)
let zi = imag(zd)
set wr_singlescale
set wr_vecnames
wrdata coil_ac.txt zr zi
.endc
.end
