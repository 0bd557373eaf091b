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

## Drawn amplifier (layout/ea.py), 2026-12-26

| what failed | cause | fix |
|---|---|---|
| LVS: XMKP's source floating | on that narrow device (w = 0.15 um) the kit's Metal1 strip starts 0.02 um above the Activ edge; the extension ended at the edge | the extension overlaps the device by 0.1 um |
| DRC M1.d (Metal1 area) at XMKP's drain | the via pad on its 0.26 um strip was too small | a larger Metal1 pad on each small device's drain |
| the input pair (7 fingers each) could not be drawn as two equal halves of a common centroid | an odd finger count | XM1/XM2 w = 35u l = 9u ng = 14 (2.5 um fingers), W and L unchanged: pm 88.90 deg at tt on the schematic against 88.69 before (ea_loop) |
| `signoff extract` refused a configuration naming a merged netlist that did not yet exist | the extraction hands back the `extracted` file | every block is extracted through layout/extract.toml, which names none |

## Drawn bias block (layout/bias.py), 2026-12-26

| what failed | cause | fix |
|---|---|---|
| a changed layout was not extracted again (two first start-up runs simulated a netlist 0.4 um old) | `signoff extract` on a configuration with `extracted` writes that file back | extraction through layout/extract.toml |
| LVS shorted EN, ENB, NB, PB and VC | NMOS and PMOS risers overlapped in the channel | NMOS risers on even 0.9 um columns, PMOS on odd ones, and an assert in the script |
| risers clashed inside the HBT | the npn13G2 PCell has six Metal1 shapes (base, four emitter strips, collector) | the base is taken as the lowest shape, the collector as the top one |
| LVS: a VDD source open on the 0.15u PMOS | its strip's Metal1 ends 0.02 um below the Activ top | the strip extension starts 0.1 um inside |
| DRC pSD.b, EXTB.b, EXTB.c, Sal.b | R1's pieces 0.18 um apart | 0.5 um |
| DRC M1.d, M2.b, V1.b, TM1.b, pSD.b | a small drain pad, a drain band 0.195 um from the gate tap's Metal2, a riser's Via1 over the ntap's, a VSS strap 1.45 um from XCB's plate, ring ptaps 0.17 um from the HBT's pSD | a Metal1 pad, a narrower band margin, the riser stack from Metal2, the strap moved out, 0.6 um |
| R1 halves drawn as two series pieces would have read high | each piece adds the kit model's end resistance (about 70 ohm) | each piece 26.015u (52.3u/2 shortened by the end resistance): VRP, VRN and VB within 0.022 %, Vr within 0.080 % of the schematic over the corners (.op) |
| start-up slower extracted than on the schematic: t_en 0.83 us at ss_cold against 0.60 (limit 1 us) | the long channel tracks of the one-row-per-type floorplan load the bias lines (1093 fF of wiring against the 242 fF estimated before) | left as it is (row bias_startup_extracted met, 17 % left); a folded floorplan would shorten the tracks |

## The lean bias block (21 MOS and one HBT, was 43 MOS), 2026-12-26

Runs: benches/bias_start.sp on the schematic at the four corners (run S1 to
S6 below, in order), then on the drawn block's extraction (run S7). Runs S8
to S13 (Vr's corner spread): .op and .dc sweeps of the block alone at the
four corners and at 1.08, 1.2 and 1.32 V, then the bench on the schematic
and on the extraction.

| what failed | cause | fix |
|---|---|---|
| the bench's new t_lines_us printed 0 at every corner (first deck) | the loop's vectors were named lt and the like: lt, gt, le, ge, eq and ne are operators in ngspice's control language; the syntax error left the measures' guard and the running maximum unrun, and did not stop the deck | vectors renamed (lnf, lnt, lnm) and the rule written beside them in the deck; no "PPerror" in any log since |
| first cut (cascode diode MC1 instead of the NC stack, clamps cut to one, injector into NC, every copy on 8u/4u fingers, 1.9 pF MIMs): t_lines_us 1.09 to 1.88 us (S1) | PG carried 32 fingers of 32 um2 (several pF) at 5 uA; the injector gave about 4 uA and stopped at a fifth of NB's current, so the core rose from a small current, where weak inversion is slow; NB's 2.8 pF charged from its 5 uA copy; the string's slowest mode was 170 ns (1.9 pF each, 50 kohm resistors) | the core at 10 uA, the PMOS mirror at 4u/2u fingers (a quarter of the gate area), the injector into NG (the core starts above its operating point and comes down, fast at high current), the string at twice the current on 2u-wide rppd of the same lengths, MIMs 0.25 pF: 0.25 to 0.38 us |
| with NB fed from PB and the injector into NB, the core stayed near 20 % of its current for 0.3 us (S2) | the injection alone lifted NB to the sense's threshold, so SU fell before the core ran; the core then grew from a small current | NB fed from PG, the injector into NG |
| an enable-low operating point drew 16 to 42 uA in a sweep of the injector's width (S3) | the sweep's width was written w={WI}u, which ngspice read as metres: a 2 m wide injector leaked | parameters written as {WI*1e-6}; the enable-low current is 18 nA at tt, 54 nA at ss_hot |
| Vr 2.5 % above the old block at ff_cold and 0.8 % at ss_cold, a corner spread of 13.5 mV against 11.6 (S4) | the HBT's feed came from PB units, whose NB-unit sink changes its current with its drain voltage (VDD-referred): more V_BE at 1.32 V | the HBT fed by eight PG fingers (20 uA) and the string refitted: within -0.53 to +0.47 % of the old block at every corner, spread 12.8 mV (open: below) |
| with the injector into NB, t_lines_us 0.45 us at ss_hot (S5) | the core again rose from below once SU fell | injector into NG: 0.33 us (S6) |
| the extracted block settles slower: t_lines_us 0.445 us at ss_cold against 0.379 on the schematic (S7) | VC is last: PB leaves VDD only once NB runs (its sink is an NB unit), and VC follows PB | left as it is: within the 0.5 us target at every corner; a PB diode of two units halves PB's slew (tried: 0.383 us on the schematic at ss_cold, no gain worth 5 uA) |
| Vr's corner spread 12.8 mV against the old block's 11.5 mV (211.4 to 224.2 mV against 211.6 to 223.1; ss_cold 0.54 % under the old block's value) | Vr moves 0.65 % over 1.08 to 1.32 V (0.37 % before): the L = 2 um PMOS mirror, chosen for PG's speed, changes I_P with MP1's drain voltage (1.3 % of I_P over the range; 0.26 % with MP1's drain voltage held ideally) and I_J with MSP's (1 %); ss corners sit at 1.08 V and ff_cold at 1.32 V | fixed below (runs S8 to S13) |
| retuning RA and R1 alone (S8, a grid over both): no pair kept every corner within 0.5 % of the old block with a spread under 11.5 mV (best 0.63 % off) | ff_cold sits 3.7 mV above ss_cold, against 1.5 mV in the old block; the temperature slope cannot change that | a change of circuit was needed |
| PMOS cascodes with their gates on NB on MP1 and MSP (S9, 23 MOS): Vr moved more with the supply (0.92 % over 1.08 to 1.32 V at tt) and read 0.4 to 1.2 % lower | a gate tied to a VSS-referred line puts the cascode's source at NB + V_SG, so the copy's own drain voltage still follows VDD one to one (with the body effect, a little less) | dropped |
| self-cascodes (a wide 0.25u device, gate on PG) under MP1 and MSP (S10, 23 MOS): Vr's supply slope 0.27 % instead of 0.65 %, but the ratio MSP/MP2 read 0.87 at ss_cold and 0.93 at ss_hot, and ff_cold stayed 3.6 mV above ss_cold (best spread 11.1 mV with ss_cold 1.2 % low) | the copies work at 0.12 V across them, near the linear region, where the ratio follows temperature and process | dropped |
| found by splitting ff_cold from ss_cold model by model at -40 C (S11): the resistors' corner (wcs to bcs) moved Vr +4.5 mV, the HBT's -2.5 mV, the MOS +0.3 mV, the supply +1.6 mV | at 10 uA and W/L 5 (2 uA a square) the pair MN1, MN2 works in moderate inversion: I_P*RP rose 6.7 % for the 30 % more current of the bcs resistors, and I_J*RA and V_BE with it | MN1, MN2 at W/L 20 (L 2u, the same 80 um2 and 640 um2; 0.5 uA a square), RP 26.4u legs for 9.6 uA at tt (9.5 before): the resistors' share falls to about 60 %, and t_lines falls by 0.02 us (NG's device is faster in weak inversion) |
| with the new pair alone and RA, R1 refitted (S12): spread 11.3 mV but tt 0.63 % over the old block | Vr still moves 0.65 % with the supply | MP1 (only MP1: its drain, NC, takes the whole swing) on L = 4 um at the same W/L, RA, R1, R0 refitted: 211.9 to 222.9 mV, spread 11.0 mV, every corner within 0.44 % of the old block, VB 2 to 6 mV lower (ff_cold the most), VC 7 mV lower at ss_hot and 10 mV higher at ss_cold; t_lines 0.36 to 0.41 us extracted (S13). MP1 and MSP both at 4 um: 10.7 mV but t_lines 0.47 us at ss_cold on the schematic (about 0.53 extracted): dropped |
| the drawn sizes first read Vr 0.65 % higher than the fitted ones (S13) | the fit had MP1 as four 8u fingers and the pair as 20u fingers; drawn as eight 4u fingers of MP1, the narrow-width V_T of the short fingers moved MP1's ratio to MP2 | MP1 drawn as four 8u/4u fingers (the pair's 10u fingers kept: they changed Vr by under 0.1 %); R1 29.1u, RA 31.5u refitted on the drawn sizes |

## The whole IP (layout/top.py) and the core's new parts, 2026-12-26

| what failed | cause | fix |
|---|---|---|
| LVS of a core copy: VB lacked two rhigh ends | moving VB's label had dropped the Metal1 that its box drew between the resistor heads | the box is drawn back |
| the replica-leg fault's patch no longer applied (hunk 3) | the PB port moved to the core's edge | rebased: the replica's Metal2 plate ends 1.05 um short of PB's new via stack; the three faults' builds (`make extract`, `make gds`) checked in copies |
| a core variant without its decoupling was refused by `signoff sim` | it no longer matched the schematic | the variant's schematic dropped the devices too |
| TopVia2 stacks of one via are too narrow | TopMetal2's minimum width is 2.0 um, a one-via stack 1.9 um | TP and TN pads 4 um in the core, 20 um at the IP's edge |
| with VDD fed through the bond wire and no decoupling on chip, the readout at tt read 289.7 to 292.0 mV and a 2f0 common mode of 16.9 mV (run O) | the coil's centre tap returns its 2f0 current through VDD: the 1 nH wire (19 ohm at 3 GHz) leaves it to swing | the IP's decoupling in habiq_core (Ca 19.8 pF, Cb 39.5 pF through 3.97 ohm): 300.8 to 301.2 mV and 5.85 mV (run O) |

## Sign-off cost (CI), 2026-12-26

| what failed | cause | fix |
|---|---|---|
| the readout at tt with a 30 ps maximum step failed its 0.5 % settledness check (peaks spread 0.63 %, 0.82 % at 40 ps; run K, extracted core, the old circuit) | each cycle's peak came from five samples around the highest one, fitted with the fundamental alone: the tank's harmonics read differently with every step's phase | each cycle fitted over every sample through its fifth harmonic (benches/post/habiq_meas.py): spread 0.17 % at 30 ps (0.48 % at 40 ps); at 30 ps the amplitude read 0.3 to 0.5 mV and the gain 0.08 % off the 20 ps run, f_osc 0.17 % low; 878 s against 994 s. Kept at 30 ps (40 ps: 867 s, too near the 0.5 %) |
| a stability window of 1.0 to 1.5 us with tones at whole multiples of 2 MHz (runs of 1.5 us, 40 % shorter): refused | at ss_hot the loop crosses unity near 2 MHz, at the lowest tone, and is still settling from typical's state at 1.0 us (loop gain at 2 MHz 1.15 over 1.0 to 1.5 us, 0.99 over 2.0 to 2.5 us; run L) | the window stays at 1.5 to 2.5 us with tones from 1 MHz |
| a start-up run took 21 % longer per microsecond than the other benches (1343 s at tt, 200 ohm; run N) | the trrandom noise source stops the transient at a breakpoint every 167 ps to the run's end | a seeded PWL (benches/noise_pwl.py) that ends 2.25 us after enable, past the start-up row's reach: 1103 s, t_start 0.643 against 0.645 us, t_settle 1.694 against 1.700 us (run N) |
| CI over its aim: 43,674 s of summed run time and 7351 s of wall time on 8 cores (run J), against 12,000 s and 30 minutes, and over CI's hard 120 minutes | this machine simulates the whole circuit at about 150 s of one core a microsecond, 2.2 times the cost on the machine of run H; after the cuts above (maximum step, start-up noise, run lengths, the detector's step, one-net dummies) the specification's own runs still need about that; and the two circuit faults, rerun last with 3 runs at once each, left a 1771 s tail in which the mirror-units fault's four model runs took two waves | all cores to signoff/habiq.toml (its faults then rerun with 4 runs each, one wave) and the model bench's pair runs at 10 ps, after run J and not run through a whole CI (expected about 100 minutes); the cost target stayed open in signoff/pending (ci_time): out of reach on this machine without dropping a row, corner, shunt, sample or fault. Run S (the lean circuit and benches of the section below): 1612 s of wall time and 9987 s of summed run time, within the 30 minutes and the 12,000 s; ci_time closed, the cost now counted in whole-circuit microseconds (whole_us) and a microsecond's cost (cost_per_us) |
| run J printed a summed run time of 45,669 s | benches/post/walltimes.py counted each fault's own log of its whole rerun (faults/NAME/run.log) as a simulation | it reads only the reruns' run folders (faults/NAME/run/spec/BENCH/RUN), test added: 43,674 s |
| a start-up run ended once settled (a check every 0.1 us from 3.2 us: `stop when time > T`, measure, `delete all`, a new stop, `resume`) aborted in ngspice ("malloc_consolidate(): unaligned fastbin chunk", ss_cold 200 ohm, at the fifth resume); the core's start-up run so ended crashed (signal 11) at its second; a step run so ended needed no resume (settled at its first check, 4.1 us: settle 0.635 us against 0.640 us in 5.5 us, ss_hot) | every `resume` of a paused transient runs ngspice 45's per-analysis re-evaluation of model parameters that depend on `temper`, and the kit's HBT model (sg13g2_hbt_mod.lib, tf) is one: valgrind, on the whole circuit paused once at 0.105 us, finds 8 reads and writes in freed memory (0 with the model's tf at a constant temperature, 0 without the pause, 0 when a paused run is dropped and a fresh `tran` starts); the `delete all` and the noise's breakpoints are not the cause (a run paused with `stop when time = T` set before the transient, no `delete`, no noise, still aborted) | no run is paused and resumed: the core's start-up run ends by ngspice's autostop once a measure from the first rise of v(tp) - v(tn) through 30 mV to the 151st is complete (benches/startup_core.sp; the added behavioural node leaves every time point and value of the run as it was: 50,501 points identical); the step bench, with the step back gone, runs 3.5 us past the step, where its step was judged before; the start-up settle run keeps its 5.7 us |
| the readout bench simulated 5.5 us a corner: one transient from the corner's settled state at 600 ohm, the shunt stepped to 400, 300 and 200 ohm, segments of 1.0, 1.5, 1.5 and 1.5 us, each judged over its last 0.5 us | after each step the amplitude loop ends on a slow tail (IOUT within 0.1 % only 0.7 to 1.0 us after the step), while a run started at the shunt's own settled state (benches/states.sp) is within 0.1 % in about 0.1 us (0.5 us at ss_cold); the step's tail also left the gain 0.02 to 0.18 % short of the settled line (2 us runs a shunt, table below) | four transients in the one deck, one a shunt (600, 400, 300, 200 ohm), each after `alterparam rsh_ic`, `alterparam st_temp` and `reset` from that shunt's own state with the shunt's conductance constant, each 0.8 us (a 0.3 us lead-in, then the judged 0.5 us) and writing its own record readout_RSH.txt; no transient paused and resumed; whole_us 3.2 (was 5.5). Every figure within a tenth of its margin of today's, the gain +0.017 to +0.152 % (over the 0.1 % aimed at, at ss_hot and ss_cold: today's is the one off, the new bench reads the 2 us runs within 0.008 %, so a longer lead-in changes nothing); wall time 175 to 250 s a corner against 257 to 373 s for today's deck on the same tree, 178 s against 318 s for the whole IP (signoff/habiq_top.toml). `make states` runs a copy of the deck with 2 us runs (build/states_deck/), so the states it writes do not hang on the ones its runs start from: on this tree they land within 0.11 mV of the committed ones. Runs a shunt were tried before and refused for a gain 0.23 and 0.34 % above the stepped bench's (next section: four 1.0 us runs, against the stepped bench of then); the 2 us runs show that such a move is the stepped bench's tail |
| the start-up and step runs ended at a 1 us band hold (t_check 3.1 us, the records of run U cut and judged as the decks would): refused | the amplitude still creeps at the 0.1 % level 2 us after enable: the final value over 2.1 to 3.1 us reads 0.4 mV below the one over 3.1 to 4.1 us at ss_cold, 200 ohm, so t_settle moved from 1.558 to 1.534 us there, the step's overshoot from 0.186 to 0.222 % (ss_cold) and its settle from 0.537 to 0.525 us (ss_hot); each move within 0.071 of a tenth of its margin, but the figures are not unchanged | the hold stays 2 us (R4): 8 us of start-up and 4 us of step a CI that the shorter hold would have saved |
| after a shunt step the amplitude settles on a tail of about 0.26 us (ss_hot, 400 to 300 ohm: -1.08 % 0.3 us after the step, -0.16 % at 0.8 us, -0.02 % at 1.2 us; run V) that sets the readout segments', the offset runs' and the start-up's length | the bias string's lines dip with the step and recover with that time constant: VB by 1.40 mV, VRP and VRN by 1.08 and 1.04 mV 0.1 us after it (Vr = VRP - VRN moves by 0.04 mV), VC by +0.48 mV; PKR follows the string's common mode (-1.04 mV), the main rectifier's gates sit at VB, and the amplifier sets the amplitude where the two hold nodes meet: the amplitude's tail has the string's time constant (read from the lines alone; how much of it each line carries was not separated) | none in this stage (the readout's runs start at each shunt's own settled state instead); a string that holds VB and the replica's common mode together against the core's load (a lower string impedance, or VB taken from the string's midpoint with its own decoupling) is the next lever on every whole-circuit run's length |
| the offset runs at 0.8 us on the lean circuit: sigma 1.9329 mV over 0.5 to 0.8 us against 1.9178 over 0.5 to 1.0 us (30 samples at tt, 1.0 us runs; run Y) | (no failure: the lean circuit's sigma is 0.39 mV lower than the previous circuit's 2.30 mV, so a tenth of the margin is now 0.108 mV) | runs of 0.6 us judged over 0.35 to 0.6 us: 1.9967 mV (+0.079 mV; 0.4 to 0.7 us: +0.046, 0.3 to 0.6 us: +0.096, 0.25 to 0.5 us: +0.148, refused); the windows read high as they move earlier, never low: 6 us less a CI |
| the step run, started at the corner's own settled state at 600 ohm, waited 1 us before the step | the wait was the settling from typical's state, which the starting states removed | the step at 0.5 us (run 3.6 us when settled): settle within 1.8 ns and overshoot within 0.02 points of the step at 1 us at every corner (ss_cold 0.5212 against 0.5230 us, ss_hot 0.5359 against 0.5370 us): 2 us less a CI |
| the four tail units' drains joined into one node (so that the extraction merges them: core 21 to 15 simulated MOS), first drawing: DRC failed M2.c1 and V1.c1 | the Metal2 line joining the units' drains ended in Via1s at the strips' ends, closer to the neighbouring Metal2 and Via1 than the rules allow | the Metal2 line runs along the link bars with its Via1s at the middle of each strip (layout/core.py): DRC zero, LVS matched; the three fault patches rebased |
| the amplifier without its start-up kick (XMKP, XMKE, XMKV, XMKD: 16 to 12 simulated MOS): refused | without the kick VT climbs from zero at the first stage's slew alone: start-up at ss_hot, 200 ohm 1.466 us and settle 2.153 us (lean bias block, every block extracted), against 0.824 and 1.573 us with it | the kick stays: a start-up run 0.6 us longer costs more than four devices save |
| a faster amplitude loop: a 7.5 pF Miller capacitance read 53.7 deg at ff_cold, 600 ohm (unit loop gain at 12.8 MHz): refused | the crossing moves up toward the loop's higher poles, which the smaller capacitance does not move | 10 pF (two 57.7 um MIMs, was 14.9 pF) with the nulling resistor at 2.0 kOhm (rppd 7.4 um) to keep its zero near 13 MHz: 65.1 deg at 9.48 MHz at ff_cold, 600 ohm (65.4 in run S's one-run bench), 83.9 to 84.0 deg at 2.9 MHz at ss_hot, 200 ohm (was about 2 MHz), at least 60 deg at every corner and shunt; the stability row's figure moved from 78.2 to 65.4 deg by design (a tenth of its old margin is 2.8 deg) |
| ea_loop's single voltage injection could not judge the faster amplifier: it read 3.9 to 5.1 deg higher than Tian's method where the loading ratio Zs/Zl came to 0.06 to 0.08 | one voltage injection measures T only where the driving impedance is far below the load's | Tian's two injections (a voltage and a current, T = (Tv·Ti - 1)/(Tv + Ti + 2)) in benches/ea_loop.sp: on the 10 pF amplifier 83.8 deg at tt, 85.5 at ss_hot, 90.0 at ss_cold, 81.6 at ff_cold (the single injection read 88.2, 89.3, 94.6 and 86.7) |
| model_agreement at ss_cold moved from 0.45 % (run J) to 1.75 % (run S), more than a tenth of its margin | the model's IOUT per volt of amplitude at ss_cold reads 1.6 to 2.0 % above the transistors' on both circuits: on commit 2abe0b3 (run J's circuit, the model bench rerun at ss_cold) the model read IOUT 0.7 % high at 200 ohm while the whole circuit held its amplitude 1.3 % above the model's law, which takes Vr from the bias block run alone (299.2 against 295.2 mV), and the two errors cancelled in the gain (0.49 %); the lean bias block's lines hold their block-run values in the whole circuit (amplitude 293.6 to 294.8 against the model's 294.1), so the model's own error shows (IOUT 1.7 % high at 200 and 600 ohm) | not traced in this stage (DF from the pair run and the mirror's ratio at ss_cold's lower drain voltages are the candidates); the row's figure stands at 1.75 % against its 3 %, and the model's comparison on runs it does not seed is the next stage's (W4) |
| the stretch row trim at ss_cold moved from 2.41 % (run J) to 4.32 % (run S), more than a tenth of its margin | ss_cold's readout gain fell 2.4 % against tt's: its amplitude now sits where the detector's law puts it (293.2 to 295.0 mV: the lean bias block gives Vr = 220.7 mV there against the 225.6 mV the detector needs for 300 mV), where run J's circuit held it near 298 mV, above the detector's law | none in this stage: the row is met (5 % limit) with 0.68 points to spare; Vr's tracking of the detector over the corners (the string's temperature coefficient at ss_cold) is the lever, with the per-part trim of the next stage (W1) |
| CI simulated 110.27 us of the whole circuit (run S), over the 80 us that architecture.md sets (38 % over), after three recorded attempts: the levers as built (the lean bias block, runs that end at a settle check, the step back out of CI, starting states, stability in one run, per-shunt readout runs, shorter offset and step runs: about 190 us at the review), the faster loop (the worst start-up settle stayed 1.56 us at ss_cold, 200 ohm), the 1 us band hold (refused above) | the start-up's eight runs need their settle (up to 1.56 us) plus the settling rule's 2 us hold plus the deck's margin (32.8 us), and every run that starts from another state ends on the bias string's tail of about 0.26 us (run V), which sets the offset's, the step's and the start-up's lengths; the model bench and its fault's rerun hold 14.4 us | open in signoff/pending (whole_us); the next lever is the string (lines that hold against the core's load), which shortens every whole-circuit run |
| `make reverse`'s release from 100 ohm to open in 10 ns at ff_cold stopped with ngspice's "timestep too small" (node vbw, the bond wire's, 11 ns after the release; run W, so `make reverse` exits non-zero); at tt the same release reached 1745 mV differential, the pair's gate over the substrate 2.05 V and its drain-source 1.77 V | out of the specification's range the tail current, set for 100 ohm, drives the released tank unbounded: nothing limits the tail when regulation is lost | none in this stage: a bound on the tail or the amplitude when regulation is lost is a later stage's (review X1); the run stays in `make reverse` as the record of the case |

Readout, today's bench (one 5.5 us transient, the shunt stepped; its figures
as `make states` on the current circuit printed them, and today's deck rerun
on this tree) against four 0.8 us runs, one a shunt from its own settled
state, and against the same deck with 2 us runs (`make states`' length, the
settled reference); every block extracted, four runs at once:

| corner | figure | today (5.5 us) | today's deck rerun | new (4 x 0.8 us) | new - today | 2 us runs |
|---|---|---|---|---|---|---|
| tt | vamp min / max, mV | 301.430 / 301.988 | 301.425 / 301.986 | 301.436 / 302.113 | +0.006 / +0.125 | 301.419 / 302.092 |
| tt | IOUT 600 / 400 / 300 / 200, uA | 396.522 / 507.194 / 618.918 / 844.719 | 396.516 / 507.193 / 618.918 / 844.721 | 396.530 / 507.285 / 619.030 / 845.012 | +0.002 / +0.018 / +0.018 / +0.035 % | 396.507 / 507.250 / 618.992 / 844.959 |
| tt | gain, uA/mS | 134.459 | 134.462 | 134.545 | +0.064 % | 134.535 |
| tt | INL, % of span | 0.3799 | 0.3795 | 0.3881 | +0.008 | 0.3883 |
| tt | idd_200, mA; f_osc, GHz; vcm_2f, mV | 3.64833; 1.48089; 5.739 | 3.64833; 1.48090; 5.734 | 3.64951; 1.48089; 5.731 | +0.0012; 0.00000; -0.008 | 3.64930; 1.48090; 5.746 |
| ss_hot | vamp min / max, mV | 296.580 / 297.191 | 296.580 / 297.191 | 296.760 / 297.338 | +0.180 / +0.147 | 296.736 / 297.311 |
| ss_hot | IOUT 600 / 400 / 300 / 200, uA | 400.338 / 511.063 / 623.127 / 849.966 | 400.343 / 511.063 / 623.127 / 849.966 | 400.359 / 511.261 / 623.384 / 850.669 | +0.005 / +0.039 / +0.041 / +0.083 % | 400.331 / 511.220 / 623.338 / 850.603 |
| ss_hot | gain, uA/mS | 134.888 | 134.887 | 135.093 | +0.152 % | 135.082 |
| ss_hot | INL, % of span | 0.4504 | 0.4509 | 0.4730 | +0.023 | 0.4727 |
| ss_hot | idd_200, mA; f_osc, GHz; vcm_2f, mV | 3.65490; 1.46440; 6.476 | 3.65490; 1.46440; 6.477 | 3.65773; 1.46439; 6.478 | +0.0028; -0.00001; +0.001 | 3.65745; 1.46439; 6.474 |
| ss_cold | vamp min / max, mV | 292.871 / 294.807 | 292.884 / 294.826 | 293.215 / 294.966 | +0.344 / +0.159 | 293.194 / 294.945 |
| ss_cold | IOUT 600 / 400 / 300 / 200, uA | 383.318 / 489.246 / 595.195 / 805.314 | 383.613 / 489.235 / 595.204 / 805.340 | 383.620 / 489.484 / 595.507 / 806.116 | +0.079 / +0.049 / +0.052 / +0.100 % | 383.602 / 489.456 / 595.469 / 806.098 |
| ss_cold | gain, uA/mS | 126.599 | 126.518 | 126.749 | +0.118 % | 126.749 |
| ss_cold | INL, % of span | 0.2084 | 0.1724 | 0.1513 | -0.057 | 0.1466 |
| ss_cold | idd_200, mA; f_osc, GHz; vcm_2f, mV | 3.37341; 1.45456; 8.139 | 3.37349; 1.45456; 8.238 | 3.37661; 1.45453; 8.166 | +0.0032; -0.00003; +0.027 | 3.37653; 1.45453; 8.153 |
| ff_cold | vamp min / max, mV | 305.367 / 305.987 | 305.377 / 305.982 | 305.387 / 306.028 | +0.020 / +0.041 | 305.375 / 306.016 |
| ff_cold | IOUT 600 / 400 / 300 / 200, uA | 390.886 / 500.814 / 611.531 / 834.265 | 390.899 / 500.817 / 611.536 / 834.269 | 390.915 / 500.854 / 611.563 / 834.372 | +0.007 / +0.008 / +0.005 / +0.013 % | 390.897 / 500.829 / 611.552 / 834.339 |
| ff_cold | gain, uA/mS | 133.014 | 133.011 | 133.037 | +0.017 % | 133.033 |
| ff_cold | INL, % of span | 0.2356 | 0.2364 | 0.2435 | +0.008 | 0.2404 |
| ff_cold | idd_200, mA; f_osc, GHz; vcm_2f, mV | 3.60411; 1.49356; 9.157 | 3.60413; 1.49356; 9.102 | 3.60452; 1.49355; 8.998 | +0.0004; -0.00001; -0.160 | 3.60441; 1.49357; 9.117 |
| whole IP (habiq_top.toml), tt | vamp min / max, mV | | 301.477 / 302.143 | 301.475 / 302.249 | -0.002 / +0.106 (against the rerun) | |
| whole IP, tt | IOUT 600 / 200, uA; gain, uA/mS | | 399.513 / 848.157; 134.593 | 399.510 / 848.389; 134.664 | -0.001 / +0.027 %; +0.053 % | |
| whole IP, tt | INL, %; idd_200, mA; f_osc, GHz | | 0.3813; 3.66216; 1.47031 | 0.3911; 3.66310; 1.47030 | +0.010; +0.0009; -0.00001 | |

ordered = 1 in every run. Margins (a tenth of each): the amplitude 270 to
330 mV (2.3 to 3.5 mV a tenth), the largest move +0.344 mV; INL at most 3 %
(0.26 points), the largest -0.057; the supply at most 9 mA (0.54 mA), the
largest +0.0032 mA. The gain moved +0.017 to +0.152 %, above the 0.1 % aimed
at at ss_hot and ss_cold: the new runs read the 2 us runs within 0.008 % at
every corner (every figure within 0.01 % but INL, within 0.005 points, and
vcm_2f), while today's deck reads 0.017 to 0.182 % below them: its segments
after a step end on the slow tail, rising; the 600 ohm segment, which starts
settled, reads the same both ways. Within each new run's judged window
IOUT's two halves differ by at most 0.008 %, and the amplitude's by at most
0.01 %, so the 0.3 us lead-in is enough at every corner and t_run stays 0.8
us. Today's figures come from the `make states` run that wrote the committed
states, itself started from the states before them: at ss_cold, where those
moved most, its 600 ohm segment (and so INL and vcm_2f) read IOUT 0.3 uA
below today's deck rerun on this tree.

Wall time (run.log.cmd to run.log), four runs at once on a machine shared
with other work: tt 198 s, ss_hot 175 s, ss_cold 250 s, ff_cold 235 s (858 s
summed), against today's deck on the same tree 294, 257, 373 and 343 s (1267
s) and `make states`' own runs of today's bench 286, 299, 348 and 341 s; the
whole IP 178 s against 318 s. whole_us 3.2 a corner (was 5.5): 16 us of the
whole circuit a CI for the readout bench and the whole IP's readout (was
27.5). The time falls less than the simulated time (by about a third, not 42
%): each run solves its own operating point at the start and steps its own
start-up of the time grid. The 2 us runs (`make states`) took 389 to 572 s.

## Starting states, stability in one run, shorter readout and offset runs, 2026-12-26

Every whole-circuit bench but start-up used to start from typical's state
(VT on a line in shunt conductance, both hold nodes at 0.676 V) and spent its
first 0.5 to 1.5 us reaching the corner's. Now each starts at its corner's
own: benches/states.sp, generated by benches/states.py (`make states`) from
the readout bench's runs at the four corners, holds the settled VT, PKM and
PKR at each of the readout's shunts (means over each segment's judged
window); the deck picks its corner at parse time by the supply, one kit
parameter of each corner section (MOS lv, resistors, MIM, HBT) and the
temperature, which a .param can't read (fatal in ngspice 45), so each deck's
.control runs `alterparam st_temp = $temp` and `reset` before its first
transient; a corner with no entry (the crossings) starts from typical's.
The readout records used are today's bench's (typical's start, 1.5 us
segments): ss_cold's hold nodes settle at 0.786 V, 110 mV from the old 0.676.
A probe at ss_hot, 600 ohm (no injection): from typical's state the amplitude
was still 0.7 mV below its final value at 1.0 us (VB in the bias block,
kicked by the start, recovering over microseconds); from VT, PKM and PKR at
the corner's values it was within 0.05 mV by 0.3 us, and VB did not move, so
no node of the amplifier (d1, the Miller cap) or of the bias block needs a
start of its own: the operating point gives them.

| what failed | cause | fix |
|---|---|---|
| voltage and current tones in one run, current tones at 6, 8, 12, 17 and 24 MHz, 2 uA: pm 89.20 against 87.95 deg at tt, 200 ohm (Tv 2.8 deg off at 2 MHz) | products among the current tones (8-6, 12-8, 6+8, 8+12) fall on voltage tones; with the current tones off the same run's Tv lay within 0.15 deg of the two-run bench's at every tone | current tones at 6, 12, 18, 24 MHz (every product among them is a multiple of 6 MHz, no voltage tone is) |
| at 1 uA those still moved Tv by about 1 deg at 2, 4, 10 and 14 MHz | products of a current tone with one voltage tone landing on another (6-4, 6-2, 12-2, 12+2) | 0.5 uA a current tone: Ti read at 1 and 2 uA agreed within 2 %, and an error in Ti moves T only by that share of Tian's correction |
| Ti carried below the lowest current tone read a synthetic heavily loaded loop (driver pole 5 MHz, crossing 4 MHz) at 39.8 deg against 42.0 | Ti extended 6 MHz down is off where the load corrects T by more than half | the bench refuses a crossing below the current tones where the correction exceeds 10 % of T (about 1 to 5 % in this circuit); carrying the load ratio Zd/Zl instead read 59 deg and was dropped |
| shorter readout segments after the shunt steps (emulated on today's records): gain -0.14 % at 1.3 us at tt, -0.16 % at ss_hot, segments unsettled at 0.8 to 1.0 us | after each step the amplitude and IOUT end on a slow tail (the bias block's VB) | only the first segment, which starts settled, is shortened (1.0 us); the three after steps stay 1.5 us |
| each shunt run from its own settled state (four 1.0 us transients), at tt and ss_hot: settled (IOUT's half-window means within 0.006 %) but the gain 0.23 % and 0.34 % above today's | today's 1.5 us segments end on that tail (IOUT at 200 ohm still rising 0.4 uA per 0.1 us at 1.5 us at ss_hot, heading for the 848 uA the per-shunt runs read) | not adopted: it moves the gain by more than 0.1 %, and the crossings' corners (typical's start) would not settle in 1.0 us; worth taking up once the bias block settles faster and `make states` covers the crossings (taken up on the lean bias block: the readout bench is now four 0.8 us runs, one a shunt, read against 2 us runs, see the section "Sign-off cost (CI)"; the readout runs only at the four corners that `make states` covers) |
| today's stability bench at ss_hot, 200 ohm read 87.17 deg over 1.5 to 2.5 us but 80.65 over 1.0 to 2.0 (T at 1 MHz -81.7 deg against about -88 at its neighbours) | still settling from typical's state | the one-run bench from the corner's state reads 89.72 over 0.5 to 1.5 us and 89.30 over 0.3 to 1.3 |

Stability, today's bench (two 2.5 us runs a case from typical's state, DFT
over 1.5 to 2.5 us, Tian's combination at every tone) against the one-run
bench (one 1.5 us run from the corner's state, voltage tones at the same nine
frequencies, current tones at 6, 12, 18 and 24 MHz carried to them, DFT over
0.5 to 1.5 us), the same circuit (every block extracted), wall time of one
run on a shared machine:

| corner, shunt | pm today | pm one run | diff | ugf today, MHz | ugf one run | wall today | wall one run |
|---|---|---|---|---|---|---|---|
| tt, 200 | 87.95 | 88.06 | +0.10 | 3.368 | 3.381 | 372 s | 220 s |
| tt, 600 | 83.65 | 83.66 | +0.01 | 4.120 | 4.145 | 356 s | 221 s |
| ss_hot, 200 | 87.17 | 89.72 | +2.55 | 1.903 | 1.894 | 363 s | 99 s |
| ss_hot, 600 | 85.05 | 86.05 | +0.99 | 2.435 | 2.420 | 354 s | 93 s |
| ss_cold, 200 | 94.90 | 94.26 | -0.64 | 5.199 | 5.139 | 489 s | 143 s |
| ss_cold, 600 | 90.42 | 90.59 | +0.17 | 6.455 | 6.447 | 513 s | 158 s |
| ff_cold, 200 | 83.91 | 83.88 | -0.03 | 6.452 | 6.474 | 472 s | 147 s |
| ff_cold, 600 | 78.17 | 78.22 | +0.05 | 7.893 | 7.892 | 485 s | 141 s |

Worst 78.2 deg at ff_cold, 600 ohm, either way. Every difference is under a
tenth of the row's margin (2.8 deg); the largest, ss_hot at 200 ohm, is
today's bench still settling (its reading moved 6.5 deg between the windows
1.0 to 2.0 and 1.5 to 2.5 us; ss_cold at 200 ohm moved 2.2 deg), while the
one-run bench moved at most 0.5 deg at any case between the windows 0.3 to
1.3 and 0.5 to 1.5 us. Simulated: 5.0 us a case today, 1.5 us now; 40 us a
CI, 12 now.

Readout (today: 4 x 1.5 us from typical's state; now 1.0 + 3 x 1.5 us from
the corner's state), the runs of `make states`:

| corner | figure | today (6.0 us) | now (5.5 us) | diff |
|---|---|---|---|---|
| tt | vamp_min / max, mV | 300.89 / 301.24 | 300.93 / 301.24 | +0.04 / 0.00 |
| tt | gain, uA/mS | 134.02 | 134.00 | -0.010 % |
| tt | INL, % of span | 0.322 | 0.327 | +0.005 |
| ss_hot | vamp_min / max, mV | 295.21 / 296.15 | 295.21 / 296.15 | 0.00 / 0.00 |
| ss_hot | gain, uA/mS | 134.26 | 134.12 | -0.105 % |
| ss_hot | INL, % of span | 0.356 | 0.407 | +0.052 |
| ss_cold | vamp_min / max, mV | 297.57 / 298.30 | 297.89 / 298.30 | +0.31 / 0.00 |
| ss_cold | gain, uA/mS | 129.35 | 129.15 | -0.155 % |
| ss_cold | INL, % of span | 0.084 | 0.193 | +0.109 |
| ff_cold | vamp_min / max, mV | 306.27 / 306.78 | 306.18 / 306.77 | -0.09 / -0.01 |
| ff_cold | gain, uA/mS | 133.39 | 133.42 | +0.024 % |
| ff_cold | INL, % of span | 0.255 | 0.244 | -0.012 |

Supply current and f_osc moved by less than 0.02 mA and 0.00003 GHz. The
segments after the steps read the same to the last digit printed; only the
600 ohm segment moved: at ss_hot and ss_cold today's first segment was still
settling from typical's state (IOUT at 600 ohm at ss_hot read 397.75,
398.20, 398.49 and 398.60 uA at 1.0, 1.2, 1.4 and 1.5 us; from the corner's
state it reads 399.06 at 1.0 us, the same as a 1.0 us run at 600 ohm alone
from that state), which moves the gain by 0.105 and 0.155 % and INL by up to
0.11 points (a tenth of linearity's margin is 0.27). `make states` on the
readout bench took 965 s with three runs at once (the fourth corner in a
second wave) and changed the stored states by at most 0.3 mV (the 600 ohm
values, now read after a settled start).

Offset (tt, 400 ohm, 30 fixed-seed samples of 1.0 us from tt's settled
state; sigma over the window a shorter run would judge): 2.3036 mV over 0.5
to 1.0 us (run M, from typical's state: 2.303), 2.3111 over 0.5 to 0.9,
2.3200 over 0.5 to 0.8 (no sample moving by more than 0.049 mV), 2.3305 over
0.5 to 0.7 (0.081), 2.3659 over 0.3 to 0.8; a tenth of the row's margin is
0.07 mV of sigma, so the runs end at 0.8 us (30 us a CI, 24 now). The
samples' own mismatch sets what is left to settle, not the corner's state.

## The datasheet's device voltages and trim errors, 2026-12-27

| what failed | cause | fix |
|---|---|---|
| the datasheet held that no device was overstressed within the specification's range and let EN be tied high (pin table), yet a power-up with EN tied to VDD through a fast supply ramp takes the pair's gate-source voltage past the kit's 1.65 V in the first cycles (design review X8; no run of this stage) | every bench holds the supply at its DC value from the start, so none powers the IP up with EN high; read from the netlists: with EN high from the start ENB stays low through the ramp, so the amplifier's pull-down (XMEN) never holds VT at VSS while its first stage and output sink have no bias yet, and VT can rise with the supply before the tank swings | the pin table states that EN is raised only once VDD is within 1.08 to 1.32 V, and "A target leaving" confines its largest device voltage to runs with the supply settled; the circuit is unchanged: a bound that makes EN tied to VDD safe stays open (X1) |
| the datasheet gave the trim's per-corner errors (0.38 % at tt) as the IP's, where k, G0 and trim_err_pct come from the circuit with each block extracted on its own, and the whole IP's own extraction reads 3.0 to 3.4 uA more IOUT (run S) | the model bench, which makes the trim and judges it, runs the blocks extracted one by one; only habiq_top.toml's readout runs the whole IP's extraction, at tt alone | the datasheet and README say where k, G0 and the errors come from, and give the whole IP's own figure at tt from habiq_top.toml's run S readings against the line: 0.81 % (600 ohm; 0.50 to 0.81 % over the shunts) |
