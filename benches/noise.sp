Habiq noise: .noise of the error amplifier and of the replica rectifier, 1 kHz to 1 MHz
* A block run of the model (model/bench.py), not a row's bench; the model's
* readout noise is an estimate from these small-signal runs (ngspice has no
* periodic noise analysis, and the main rectifier conducts in pulses, so the
* replica, which conducts all the time, stands for both).
* EA: habiq_ea with habiq_bias for NB, INP at the hold nodes' level (0.676 V,
* its AC input), INN tied to OUT through 1 Gohm for the DC point and held at
* AC by 1 uF: open loop at AC, so .noise gives its input-referred noise.
* Rectifier: habiq_core with the pair off (VT at VSS), VB, VRP, VRN through
* 3 kohm from ideal sources (the reference string's impedance), PB from the
* bias block; output noise at PKR, input the VRP source.
* Figures: en_ea_uv (uV rms, input-referred, 1 kHz to 1 MHz), en_det_uv
* (uV rms at PKR, same band), en_ea_nv_100k and en_det_nv_100k (nV/sqrt(Hz)
* at 100 kHz).
.include $ROOT/cells/habiq_bias.sp
.include $ROOT/cells/habiq_core.sp
.include $ROOT/cells/habiq_ea.sp
Vsup vdd 0 {vdd}
Ven en 0 {vdd}
xbias vdd 0 en nb pb vcb vbb vrpb vrnb enb habiq_bias
* the EA, open loop at AC
Vin inp 0 dc 0.676 ac 1
xea vdd 0 inp inn out nb 0 habiq_ea
Rfb out inn 1G
Cfb inn 0 1u
* the replica rectifier in the core, pair off
Vvc vc 0 0.85
Vbs vbs 0 0.45
Rbs vbs vb 3k
Vrps vrps 0 0.555 ac 1
Rrp vrps vrp 3k
Vrns vrns 0 0.345
Rrn vrns vrn 3k
Vtp tp 0 {vdd}
Vtn tn 0 {vdd}
Vio iout 0 0.6
xcore vdd 0 tp tn 0 vc vb vrp vrn pb pkm pkr iout habiq_core
.control
set num_threads=1
* the EA: totals and spot value (spectra in V/sqrt(Hz), totals in V rms)
noise v(out) vin dec 20 1k 1meg 1
let x1 = -1
let x2 = -1
setplot noise2
let x1 = inoise_total
set s_ea = "$&x1"
setplot noise1
let x2 = inoise_spectrum[40]
let f100 = frequency[40]
set s_ea100 = "$&x2"
echo noise: spot values at $&f100 Hz
reset
* the replica rectifier
noise v(pkr) vrps dec 20 1k 1meg 1
setplot noise4
let x3 = onoise_total
set s_det = "$&x3"
setplot noise3
let x4 = onoise_spectrum[40]
set s_det100 = "$&x4"
let en_ea_uv = $s_ea*1e6
let en_ea_nv_100k = $s_ea100*1e9
let en_det_uv = $s_det*1e6
let en_det_nv_100k = $s_det100*1e9
if (en_ea_uv <= 0) or (en_det_uv <= 0) or (en_ea_nv_100k <= 0) or (en_det_nv_100k <= 0)
  echo "ERROR: noise: a noise figure is missing"
  quit 1
end
print en_ea_uv
print en_ea_nv_100k
print en_det_uv
print en_det_nv_100k
.endc
.end
