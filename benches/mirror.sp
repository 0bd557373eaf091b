Habiq mirror: readout ratio IOUT/I_T of the core's readout unit against its tail (R5, V2)
* habiq_core (its tail array holds the four tail stacks and the readout
* stack) and habiq_bias at DC. TP and TN are held at VDD (the tank's mean
* level: the coil's centre tap) by 0 V sources that read the tail current I_T;
* the pair then shares it. IOUT is held at 0.6 V through 100 ohm as in the
* whole-circuit fixture. VT is swept; the bias block gives VC.
* Figures (printed as "name = number"):
*   m4_600   4*IOUT/I_T at I_T = 1.55 mA (the 600 ohm operating point)
*   m4_200   4*IOUT/I_T at I_T = 3.12 mA (the 200 ohm operating point)
*   m4_4ma   4*IOUT/I_T at I_T = 4.0 mA (above the 200 ohm point at the
*            corners of highest readout gain)
*   cs_v     the core's common source at I_T = 3.12 mA (information: in
*            oscillation it sits lower, by about the tank's swing)
* The readout rows (readout bench) judge the ratio in oscillation; this run
* shows the readout unit against the tail, at each corner.
.include $ROOT/cells/habiq_bias.sp
.include $ROOT/cells/habiq_core.sp
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Ven en 0 {vdd}
xbias vdd 0 en nb pb vc vb vrp vrn enb habiq_bias
Vtp vdd tp 0
Vtn vdd tn 0
Vvt vt 0 0.45
xcore vdd 0 tp tn vt vc vb vrp vrn pb pkm pkr iout habiq_core
Vload iol 0 0.6
Rload iol iout 100
.control
set num_threads=1
save i(vtp) i(vtn) i(vload) v(xcore.cs)
dc vvt 0.3 1.0 2m
let it = i(vtp) + i(vtn)
let io = -i(vload)
let r4 = 4*io/it
let cs = v(xcore.cs)
* a failed measure keeps an old value: start each from a value no run gives
let m4_600 = -1
let m4_200 = -1
let m4_4ma = -1
let cs_v = -1
meas dc m4_600 find r4 when it=1.55m
meas dc m4_200 find r4 when it=3.12m
meas dc m4_4ma find r4 when it=4.0m
meas dc cs_v find cs when it=3.12m
if (m4_600 < 0) or (m4_200 < 0) or (m4_4ma < 0) or (cs_v < 0)
  echo "ERROR: I_T did not span 1.55 to 4.0 mA in the sweep"
  quit 1
end
print m4_600
print m4_200
print m4_4ma
print cs_v
.endc
.end
