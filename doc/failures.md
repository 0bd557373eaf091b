# Design failures

Each design failure met while building Habiq: what failed, its cause, its fix.
Figures are from hand runs of block benches (schematic) unless named otherwise;
runs A, C, D, E and F are those listed in README.md ("Results").

## Error amplifier (cells/habiq_ea.sp)

| what failed | cause | fix |
|---|---|---|
| PMOS |V_GS| read about 0.15 V too high, so a 0.9 V input common mode looked impossible | single 50 um fingers lie outside the range the model was fitted for | every finger at most 10 um (ng chosen so) |
| DC gain 55 dB at ss_hot | the kit's NMOS output resistance barely rises with L; the input pair sits near the edge of saturation at 1.08 V, 85 C | self-cascoded output sink, output PMOS at L = 1 um, load mirror W/L raised from 22 to 60: 63.4 dB at ss_hot |
| a self-cascoded input pair gave nothing | its lower device never entered triode, the short upper one had low output resistance | reverted |
| a stronger-inversion input pair (22u/11u) for headroom cut first-stage gain to 21 dB at ss_hot | its saturation voltage grew as much as its V_GS | reverted; headroom comes from the load |
| systematic offset of 1 to 3.4 mV with the output PMOS at 70u/0.5u | first-stage outputs 35 mV apart, amplified by the low first-stage gain at ss_hot | output PMOS W/L = load W/L times the current ratio, at L >= 1 um: at most 0.18 mV |
| excess phase of the mirror pole (-110 deg at 6 MHz, second pole 14.6 MHz at ss_hot) | mirror pole near 12 MHz with large loads at 15 uA | 22.5 uA a side and a 1.6 kohm nulling resistor |
| the first self-cascode (400u/2u) put 4.6 pF on NB and slowed NB's recovery at enable | gate area | 220u/1u, 2.8 pF |
| disabled with NB alive, the pull-up lost to the tail: 324 uA into the pull-down | pull-up 1u/0.5u too weak | 4u/0.5u |
| disabling took up to 330 ns to reach 10 mV | 2u pull-down | 5u pull-down |

## Bias (cells/habiq_bias.sp) and readout mirror (habiq_mirror, in cells/habiq_core.sp)

| what failed | cause | fix |
|---|---|---|
| Vr moved 3.7% over the supply range | the beta multiplier's wide device changed current with its drain voltage | cascode (MC2) on that drain: 1.1% |
| Vr spread +-9% over process corners with an all-MOS string | the falling-with-temperature part was a MOS V_GS, whose threshold spreads +-34 mV | the string hangs from the V_BE of an npn13G2 diode: within 1.5 mV of the Vr(T) target at every corner |
| VC moved 62 mV over the supply range | the PMOS feeding the replica left saturation (VC 0.94 V at VDD 1.08 V) | wide near-weak-inversion PMOS mirror fed by cascoded NB units |
| PB unit copy 13% off and supply-dependent | its drain sat at a VDD-referred voltage | NC cascode |
| start-up at ss_cold took about 2.5 us | the cascode's gate bias came from the core's own current (a second zero state), one weak injector, sense released at 10% of final current | three injectors, sensing on NB, stronger pull-up |
| start-up sense node stayed at 0.35 to 0.47 V at -40 C, injector partly on while running | sense device too weak against the pull-up | sense with an NB unit |
| an HBT string with a subtracting current copy had sigma(Vr) = 21 mV | npn pair mismatch (about 2.5 mV) amplified by the subtraction | V_BE at the top of the string instead |
| an HBT feedback-loop reference rang | three poles, one from 4 pF of PMOS gates | abandoned |
| readout mirror ratio 1.4% off 1/4 at CS = 0.9 V (IOUT at 0.6 V) | the cascodes' intrinsic gain (about 15 at any L) leaves 4.4% per volt of CS minus IOUT | open: the model takes m at the real CS (plan, R5); a gain-boosted cascode is the circuit fix |
| VC 35 mV low at fast-hot-low-supply (tail drain 0.22 V at 0.95 mA) | the low-density cascode replica does not track there | left as it is: at the ff_hot_lv crossing (run E, doc/crossings.md) the readout unit stays within 0.9 % of 1/4 up to 4 mA and the readout holds 300.7 to 301.8 mV, ordered, INL 0.24 % |

## Core (cells/habiq_core.sp): readout gain over temperature, three recorded attempts

The readout gain of the first cut (pair 120u/0.13u) moved from 138.0 uA/mS at
ss_cold to 149.7 at ss_hot (146.1 at tt; whole-circuit readout bench,
schematic, 2026-12-25), so a gain trimmed at typical read -5.5 % cold. Cause,
found with a block exploration deck (the core alone, its tank nodes driven by
a 300 mV differential sine at 1.49 GHz, VT stepped, the power the core
delivers giving its negative conductance G and IOUT read at each step; the
deck was not kept, and it reproduced the whole circuit's gains within 1 %):
the incremental gain dIOUT/dG rises with the tail current, from about 135 to
190 uA/mS between 2 and 13 mS, because the pair's describing function falls
as its Vov grows against the 300 mV amplitude; a hotter or slower corner sits
higher on that curve. Attempts, gain between G = 3.29 and 6.63 mS (the 600
and 200 ohm points) at ss_cold / tt / ss_hot from that deck:

| attempt | pair | gain, uA/mS | spread (ss_hot - ss_cold)/tt | trim error cold / hot |
|---|---|---|---|---|
| first cut | 120u/0.13u ng=24 | 138.4 / 145.3 / 150.5 | 8.3 % | -4.8 % / +3.6 % |
| 1 | 200u/0.13u ng=40 | 131.3 / 135.5 / 138.4 | 5.2 % | -3.1 % / +2.1 % |
| 2 | 240u/0.13u ng=48 | 129.8 / 133.3 / 135.7 | 4.4 % | -2.6 % / +1.8 % |
| 3 | 280u/0.13u ng=56 | 128.8 / 131.8 / 133.9 | 3.9 % | -2.3 % / +1.6 % |

Kept: attempt 2. Past 240u the spread falls by less than half a point per
40u while the pair's 0.08 pF of differential capacitance per 40u comes out
of the tank MIM (0.17 pF left at 240u with the larger rectifiers); the
residual excess of about 1.1 over the ideal (pi/8)·A at low current does not
move with width. The whole circuit at tt with attempt 2 (`signoff sim
signoff/habiq.toml readout --corner tt`, schematic): 132.0 uA/mS, INL 0.38 %
of span (1.08 before), 1.499 GHz with the tank MIM cut to 7.6u square.

## Drawn core (layout/core.py) and its extraction

| what failed | cause | fix |
|---|---|---|
| the extracted core oscillated at 1.556 GHz at tt with the 7.6u tank MIMs sized on the schematic (readout bench, tt, 2026-12-25) | the schematic's pair and rectifier junctions and its estimated wiring came to more than the drawn core's extracted capacitance (106 fF on each tank node, 27.5 fF of it TP to TN) | tank MIMs 8.6u square: 1.487 GHz at tt, 1.458 to 1.497 over the corners (run A, README.md) |
| a readout run of the whole circuit with Magic's extracted core had not finished after 10 minutes (6.4 minutes for the schematic) | Magic writes each finger of a PCell as a transistor of its own: 402 transistor instances for the core's 23 | layout/merge_fingers.py merges parallel fingers (same nets, model, L) into one device of ng fingers, w and junctions summed; the configurations name that netlist as `extracted` (signoff matches it against the schematic); the readout at tt then took 6.4 minutes |
| `signoff extract` with the configurations' `extracted` key wrote the project's own netlist back, so merging it merged nothing (23 fingers into 23) | with `extracted` set, the extraction writes the netlist it was given | layout/extract.toml, a configuration without that key, used only for `make extract` |

## Start-up from enable (cells/habiq_ea.sp)

Start-up at ss_hot, 200 ohm took 1.68 us on the extracted core (limit 2 us,
goal 1.4 us); most of it was dead time. The bias was not the cause: NB and PB
are ready 0.16 and 0.25 us after enable. The amplifier's first stage, with
10 to 15 uA of error current, first discharged its 14.9 pF Miller cap from
VDD (about 0.55 us), then ramped VT from VSS at 0.5 to 0.7 V/us. Fix: a
start-up kick in the amplifier (XMKP, XMKE, XMKV, XMKD), which pulls the first
stage's output down from enable until VT reaches 0.14 to 0.21 V and needs no
bias: 1.03 us at ss_hot 200 ohm, 0.29 us at ff_cold 600 ohm with no added
overshoot (startup bench by hand with `signoff sim`, extracted core). Ideas
that failed on the way:

| what failed | cause | fix |
|---|---|---|
| a kick fed by bias units into the first stage's output, running until VT passed 0.27 to 0.32 V: ss_hot 0.92 us on the old core, but the ff_cold 600 ohm peak rose from 315 to 322 mV | the sense trips higher at cold while the tail starts lower, and the start fell while Vr was still decaying from the bias block's overshoot | a kick driven from ENB with a lower VT trip and no current source |
| ending the kick when NB arrives: ss_hot 1.20 us against 1.03 with a VT-only trip | when the output sink turns on, the first stage's output drops to its balance point and drags VT from 0.2 to 0.1 V through the Miller cap | the kick ends on VT alone |
| a weak 0.5u/2u pull-down could not pull the first stage's output below XM6's threshold before NB existed; with OUT floating, the Miller cap coupled it to -0.2 V | too weak | 0.5u/0.5u |
| a weaker bias injector (MSI 0.15u/4u) removed the Vr overshoot at ff_cold, but bias t_en at ss_hot rose from 0.64 to 0.96 us and the start to 1.72 us | the bias core's own 180 ns pole then sets the approach | bias block left as it was |
| releasing the bias start-up earlier (a sense on NG, or diode clamps on SU) | the release point follows the weak pull-up's 0.4 to 1.3 uA spread: ff_cold still overshoots while ss_hot approaches slowly | not used |
| smaller VB/VRP/VRN decoupling (1.9 down to 0.2 pF) made no difference to Vr's settling | the string follows the bias current's settling, not its own RC | not used |

Open: the bias start-up injection overdrives the bias current (1.8 times its
final value at ss_hot, 7 times at ff_cold, Vr peaking at 2.3 times its final
value), then settles on the bias core's 180 ns pole; no row judges it and the
amplitude does not show it with the drawn core, but it is the next limit if
the start gets faster.

## Amplitude level (cells/habiq_bias.sp)

| what failed | cause | fix |
|---|---|---|
| with the 240u rectifiers the amplitude sat at 289 to 300 mV over the corners (extracted core, `signoff sim signoff/habiq.toml readout --corner tt,ss_hot,ss_cold,ff_cold`) | the detector needs Vr = 216 mV for 300 mV at tt (the detector bench), the string gave 211 | R1 halves 50.6u to 52.3u (Vr moves 0.76 % for 1 % of R1): Vr 216.6 mV at tt; 295.5 to 307.0 mV over the corners (run A) and 299 to 304 mV over the crossings (doc/crossings.md) |

## Whole circuit (cells/habiq.sp) and its benches

| what failed | cause | fix |
|---|---|---|
| started from the DC point with a kick, the tank swung to 1.2 to 1.9 V before the loop caught it, and a simulated microsecond cost 3.3 minutes at typical | with no oscillation PKM sits Vr/2 above PKR, so the EA drives VT to about 1.04 V and the tail to about 13 mA (the plan's start-up budget is 8 mA of tail) | benches other than startup start from .ic of VT and the hold nodes at typical's settled values (benches/settled.sp): 303 mV 50 ns after the kick, 1.2 minutes a simulated microsecond. The enable start (the only start the IP makes) stays inside the 8 mA budget: the startup bench's idd_peak_ma, supply current averaged over a cycle, is 3.64 mA at ss_hot 200 ohm and 1.85 mA at ff_cold 600 ohm (hand runs of the startup bench, extracted core); run A prints it at every corner |
| a maximum step of 40 ps read the amplitude 1 mV low and the frequency 0.6% low; no maximum step was slower (263 s for 2 us against 142 s) | trapezoidal integration with too few points a cycle; without a bound the step control chose many short steps | tran with a 20 ps maximum step (33 points a cycle): within 0.02 mV of the unbounded run |
| a stab window of 2 us over tones at half-MHz steps cost 10 us of whole-circuit time a corner | the 0.5 MHz grid needs 2 us for whole periods | tones at whole MHz (1 to 20 MHz, nine tones) over a 1 us window |
| stab read 72.9 deg at ss_hot 200 ohm (sign-off run of 2026-12-25, window 0.5 to 1.5 us) with a loop gain below 1 at 1 MHz and above 1 at 2 MHz, and -30 deg at 1 MHz at ss_cold | the benches start from typical's settled state, and at the other corners the loop was still settling (VT moving by 5 to 10 mV) inside the DFT window, which leaks into every bin, most into the low tones | window moved to 1.5 to 2.5 us (runs of 2.5 us, 5 us of whole-circuit time a corner and shunt): ss_hot 200 ohm reads 87.7 deg with a loop gain falling as 1/f (signoff sim, stab, ss_cold/ss_hot/tt at 200 ohm) |

## The oscillator model (model/habiq.py, model/bench.py)

| what failed | cause | fix |
|---|---|---|
| first cut: the model's readout gain 132.8 uA/mS at tt against the transistors' 134.2 (gain_err 1.04 %), its frequency 1.527 GHz at 200 ohm against the whole circuit's 1.49 (1.525 GHz at 600 ohm, 1.516 at 400 in the model bench's own whole-circuit runs) | f came from B_core + B_coil = 0 with the pair run's fundamental B alone. The tank's Q is only 4 to 5, so the pair's 3rd and 5th harmonic currents (I3/I1 about 0.1 in the pair run) leave harmonic voltages across a tank that is capacitive there; their reactive power, weighted by n, must be balanced by the fundamental (Groszkowski), which pulls f down, more at 200 ohm where I3 is larger. G_coil(f) falls with f, so the model read too little coil loss, and the more so the lower the shunt: a gain error | the pair run prints I3 and I5, the coil's AC run goes to 8 GHz, and f solves B_t(f) + sum n B_t(n f) abs(V_n/A)^2 = 0: 1.494 GHz at tt, 200 ohm; gain_err 0.10 % at tt, 0.11 to 0.50 % at the other corners (`signoff sim signoff/habiq.toml model`, all four corners, extracted core) |
| the pair deck's loop over three tail currents stopped after the first point | ngspice's control-language vectors do not survive `reset` and a new analysis; the loop counter went with them | a `foreach` over string variables holding the three VT values |

## Sign-off runs (Makefile, signoff/*.toml)

| what failed | cause | fix |
|---|---|---|
| run G (`bash .ci/run`, clean clone of eede92e): SIGNOFF FAIL, the replica-leg fault's build stopped in `make gds` with a missing file of the kit's PCell library (pnpMPA_code.py), while the mirror-units fault built at the same time | the kit's PCell loader writes each preprocessed module into the temp folder under a fixed name and reads it back; two builds at once read each other's half-written files | `make gds` runs the layout script with a temp folder of its own (three builds at once then passed) |
| run G: walltimes.py stopped on the model bench's folders ("no start or end record") | a command bench leaves command.log.cmd and command.log, not run.log.cmd and run.log | walltimes.py reads either pair (test added) |
| run G took 3003 s for signoff/habiq.toml (about 51 minutes of CI), over the 45 minutes that the review of CI's cost (V5) allows | the model bench (4 corners, 422 s the longest) and its fault (the same four runs again, after every row) added about 56 core-minutes | the core's own start-up row (t_start_us only, limit 2 us) runs 5 us after enable instead of 8 (benches/startup_core.sp; 3 us past its limit, R4); the model's whole-circuit runs 0.45 us instead of 0.6 (every reading within 0.045 % of the longer run's, at all four corners). Run H: 2847 s, 47.5 minutes, still over the 45: the rest is the specification's own runs (start-up 3 us past its settle limit, 30 offset samples, the stability runs at two shunts) at about 64 to 75 s of one core per simulated microsecond; left open (signoff/pending, ci_time) |
