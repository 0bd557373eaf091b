Habiq design review
===================

The findings of the design reviews and how each is answered: R1 to R15 from
the two readings of the plan, S1 from the review of the stability bench, V1
to V5 from the review of the first whole circuit, and W1 to W7 from the
review of the drawn core, the model and the datasheet (W1, W2 and W4 are the
next stage's, and stand open here), and X6 and X7 from the review of the
hard IP's cost (X1 to X5, its boundary, are a later stage's and stand open
here), and X8 from the review of the datasheet's device voltages. Each line
gives the
failing case, its severity, the fix (or the reason for none) and the test or
run that covers it, with its result. Severity: *high* where a row of the
specification fails or could fail unseen, *medium* where a margin, a cost or
a later stage is at risk, *low* where no row moves.

Runs named here are listed in README.md ("Results"): run A is the whole
sign-off of both configurations by .ci/run on a clean clone (extracted core,
bias block and amplifier as schematics), and run F the same on a later
commit, with the same figures; run H is .ci/run on a clean clone with the
model, its bench and its fault in (the figures of run A's rows unchanged);
runs C, D and E are `signoff sim` runs of single benches made while
designing. Run J is .ci/run on a clean clone of the hard IP (every block
drawn and extracted, the whole IP drawn, the bond-wire fixture); runs K, L
and M are `signoff sim` runs of single benches on that circuit (README.md
lists them). Run S is .ci/run on a clean clone of the lean circuit (the
21-MOS bias block, the core's tail on one drain node, the 10 pF amplifier),
run T the same under two cores, and runs U, V, Y and Z single benches and
the cost deck on it. Figures say whether they come from the schematic, the extracted
core, every block extracted, or the model.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 32 30

   * - finding
     - failing case
     - severity
     - fix
     - covering test or run, result
   * - R1 replica does not cancel the pulsed conduction
     - tt, every shunt: the law A = (Vr + 2·droop)/g sets A near 374 mV
       (amplitude_high fails), or a model on that law is 22 % off in gain
     - high
     - the law g·A/2 = Vr/2 + dV_pk; rectifiers in weak inversion (PMOS
       240u/0.2u at 25 uA); the detector bench prints the Vr for 300 mV and
       the detector gain at each corner
     - detector bench at every corner on the extracted core (run A,
       vr_300_mv, det_gain; row replica_calibration); amplitude rows (run A);
       the model takes A from that law (Vr, det_gain, the replica's slope):
       model_a_mv within 1.5 % of the whole circuit's amplitude, and
       model_agreement met at every corner (run H)
   * - R2 offset budget about 1.5 times too loose
     - offset row at tt, 30 samples: sigma(A) 4 to 5 mV against 3
     - high
     - PMOS rectifiers with bulk tied to source; per-device budget; target
       sigma(A) ≤ 2.4 mV; current sources L = 2 um
     - offset row, 30 fixed-seed samples at tt: 2.23 mV (run A); see V3
   * - R3 loop crossing at the hold-node pole
     - ff_cold, 600 ohm: 4 to 38 deg of real margin while a unity-gain EA
       bench shows 67
     - high
     - hold node 25 uA into 2.5 pF (pole ≥ 40 MHz); EA unity gain about
       2.5 MHz, second pole ≥ 10 MHz
     - stab row at 200 and 600 ohm at every corner: 78.1 to 95.1 deg, unit
       loop gain at 1.9 to 8.0 MHz; step settles in at most 0.69 us (run A,
       extracted core)
   * - R4 settle windows blind to an unsettled loop
     - a 5 us start-up run whose final value comes from its last 100 ns
       never fails a 5 us limit
     - high
     - runs last ≥ 3 us past their limit; final value from the cycle peaks
       of the last 1 us; no settle figure unless the ±2 % band then holds
       2 us; readout segments settled to ±0.5 %
     - tests/test_meas.py: a ringing envelope that never settles, a late
       settling without hold and a short run must fail (make pytest, run A)
   * - R5 readout mirror away from the tail's V_DS
     - every corner: IOUT at 0.51 to 0.56 V against CS at 0.58 to 0.9 V,
       2 to 15 % ratio error
     - high
     - the readout unit and the tail units each under a cascode unit on one
       gate VC, in one tail array (V2)
     - mirror bench (m4_600, m4_200, m4_4ma) at every crossing, 0.990 to
       1.000 (run E); the model takes m as the design's 1/4 times the
       readout unit's deviation with its drain where the fixture holds it
       against its drain at the oscillating core's mean CS (benches/pair.sp),
       so a wrong unit count is not absorbed: model_agreement at every corner
       (run H), and the mirror-units fault (two readout units drawn) caught
       by it
   * - R6 stab bench could not see the loop it judges
     - stab at every corner at the .op: nothing oscillates, the loop gain is
       near zero
     - high
     - transient on the oscillating circuit, nine-tone series and shunt
       injection between EA output and VT, single-bin DFTs
     - stab row (run A); tests/test_meas.py: a two-pole loop of known margin
   * - R7 a fast supply ramp does not prove a kick-free start
     - a bias start that relies on C·dV/dt passes a 20 us ramp and stays at
       zero on a millisecond power-on at 85 C
     - high
     - bias bench with a 10 ms ramp (EN following VDD) and a .dc sweep of
       VDD from 0; EN low holds the zero state
     - rows bias_startup, bias_ramp, bias_dc at every corner (run A)
   * - R8 tank capacitance split did not close
     - tt: a pair at Vov ≤ 75 mV costs 0.43 to 0.55 pF of the 0.59 pF
     - medium
     - pair sized against the tank; the tank MIM takes the rest and is cut
       to the extracted core's capacitance
     - readout's f_osc_ghz on the extracted core: 1.487 GHz at tt, 1.458 to
       1.497 over the corners (run A); 7.6u MIMs gave 1.556 GHz
       (doc/failures.md)
   * - R9 the centre tap's common mode near 2f0
     - tt: uncoupled ladder halves drive tens of mV of 2f0 common mode,
       which the single-ended rectifiers read as amplitude
     - medium
     - mirrored sections of the coil's halves coupled (k = 0.5); readout
       prints vcm_2f_mv, the detector bench cm_shift_mv
     - vcm_2f_mv 7.0 to 8.1 mV over the corners (run A, extracted core);
       cm_shift_mv 9.7 to 11.7 mV at every corner (run A); amplitude rows
       met (295.5 to 307.0 mV, run A)
   * - R10 CI would have run 1.5 to 6 hours
     - every bench from noise: trrandom breakpoints hold the step near 5 ps
     - high
     - trrandom only in startup; other benches from an .ic near the settled
       state; readout as one stepped transient (since: four 0.8 us runs,
       one a shunt from its own settled state, doc/failures.md); see V5
     - run A's wall time and each bench's (README.md)
   * - R11 rectifiers simulated quasi-statically
     - every row: a PMOS at L = 0.5 to 1 um cannot follow a 150 ps
       conduction window
     - high
     - rfmode=1 (the kit's non-quasi-static PSP) on the rectifier devices,
       L = 0.2 um; signoff carries rfmode=1 onto the extracted devices whose
       gates are the rectifiers'
     - detector bench and amplitude rows with the extracted core (run A);
       build/extracted/habiq_core.merged.spice carries rfmode=1 on the four
       rectifier devices
   * - R12 wrong sign of the reference's temperature slope
     - amplitude_low at ss_cold, amplitude_high at ss_hot with a PTAT Vr
     - high
     - Vr hangs from an npn V_BE (net CTAT)
     - bias_start prints vr_mv; amplitude rows at ss_hot and ss_cold (run A)
   * - R13 NMOS fallback not the same topology
     - built as written, the tail never turns on and the loop is positive
     - low
     - the plan names the NMOS peak detector a different design; not built
     - none needed: no NMOS detector exists
   * - R14 offset split left nothing for the EA's load
     - offset row at tt: a 2 um² load adds about 0.9 mV at the hold nodes
     - high
     - EA input 35u/9u (315 um²), load 120u/2u (240 um²)
     - offset row (run A)
   * - R15 detector bench needs a block that drawing removes
     - from the drawn core on, habiq_rect no longer exists for the bench
     - medium
     - the detector bench drives habiq_core itself (VT at VSS, sines into
       TP/TN through 150 ohm, VB/VRP/VRN through 3 kohm, PKM/PKR at ports)
     - detector bench on the extracted core at every corner (run A, row
       replica_calibration)
   * - S1 stab bench leaves out the tail gate's loading
     - a loop whose second pole comes from a heavy load reads about 80 deg
       through the voltage ratio alone
     - high
     - series voltage and shunt current injection at the same node, two
       runs, T = (Tv·Ti - 1)/(Tv + Ti + 2)
     - tests/test_meas.py (test_loaded_loop_seen_through_both_injections);
       stab row (run A)
   * - V1 readout gain moves with temperature through the pair
     - first cut: 138.0 uA/mS at ss_cold, 146.1 at tt, 149.7 at ss_hot: a
       gain trimmed at typical reads -5.5 % cold, over the stretch row's 5 %
     - medium
     - the pair's describing function falls with Vov/A; three recorded
       attempts (doc/failures.md): pair 200u, 240u, 280u at L = 0.13u;
       kept 240u/0.13u ng=48, the tank MIM cut to match. The model
       (model/habiq.py) carries the describing function measured at the
       corner (benches/pair.sp: the core driven at the model's amplitude,
       three tail currents), not the x²/6 law
     - readout gain at every corner on the extracted core (run A): 133.9
       tt, 134.3 ss_hot, 129.3 ss_cold, 133.2 ff_cold: -3.5 % to +0.3 %
       after a trim at typical; 129.8 to 137.2 over the crossings (run E);
       README.md prints each corner's gain. Model bench (run H): the
       model's DF 1.10 to 1.16 over the corners, its gain within
       model_agreement's 3 %, the one-point trim made with it at typical
       within the stretch row's 5 % at every corner (trim_err_pct)
   * - V2 readout unit outside the tail it copies
     - 1 mV between the mirror's source and the tail's is 0.8 to 1 % of
       IOUT, which a capacitance-only extraction cannot see
     - medium
     - habiq_mirror moved into habiq_core's tail array: five identical
       stacks, common centroid with dummies, the readout stack in the middle
       and the tail's source bus meeting the VSS rail at its centre
       (layout/core.py); the mirror bench extends to 4 mA of tail
     - mirror bench m4_600, m4_200, m4_4ma within 1 % of 1 at every
       crossing (run E); the offset runs print IOUT, and CI its sigma/mean
       over the 30 samples: 1.07 % at tt (run A), 1.02 % at ss_hot (run D)
       (benches/post/spread.py)
   * - V3 offset margin thin
     - sigma 2.68 mV of 30 samples at tt: its one-sided 90 % upper bound is
       3.25 mV, over the 3 mV limit
     - high
     - rectifiers 240u/0.2u (W·L 48 um², twice the area; L stays at the
       0.2 um that the conduction window allows), Cc doubled to 3.2 pF so
       that g and the detector gain stay, gate-bias rhigh halved so the
       bias time constant stays 90 ns
     - offset row at tt: 2.23 mV (run A, extracted core), inside the
       2.4 mV budget; 30 samples at tt on the schematic 1.905 mV (run C); 30 samples at ss_hot, the sign-off
       corner of lowest det_gain (0.385 against 0.395 at tt, extracted),
       2.575 mV (run D, extracted core), under the 3 mV limit and over the
       2.4 mV budget, which the plan sets at typical
   * - V4 start-up stress and dead time not on record
     - the startup bench printed neither the peak amplitude nor the peak
       supply current; 1.63 us of the 2 us start-up at ss_hot 200 ohm was
       mostly dead time
     - medium
     - the startup bench prints vamp_peak_mv and idd_peak_ma (moving mean
       over one period); a start-up kick in the amplifier (XMKP, XMKE, XMKV,
       XMKD) pulls its first stage's output down from enable until VT
       reaches 0.14 to 0.21 V, so the Miller cap is not first discharged
       from VDD: 1.03 us at ss_hot 200 ohm against 1.68 without it, 0.29 us
       at ff_cold 600 ohm with no added overshoot (hand runs of the startup
       bench on the extracted core, doc/failures.md)
     - startup rows at every corner (run A, both configurations): 1.03 us
       at the worst (ss_hot, 200 ohm), 48 % left on the extracted core;
       peak amplitude after enable at most 1.3 mV above the settled value,
       peak supply current at most 3.64 mA
   * - V5 CI's cost depends on the machine
     - the 28.6-minute CI ran 72 minutes on a slower machine of the same
       kind
     - medium
     - each bench's wall time printed in CI (benches/post/walltimes.py);
       offset runs 1.2 us instead of 2 (sigma moved 0.014 mV, a tenth of
       the margin is 0.11 mV); the core's extracted netlist with its fingers
       merged (layout/merge_fingers.py), which simulates no slower than the
       schematic
     - runs A, F and H printed each bench's wall time (README.md): run F,
       alone on 8 cores, 2369 s in all (39.5 minutes, inside the 45
       allowed), signoff/habiq.toml 2352 s and signoff/habiq_core.toml
       1176 s beside it; run A, with another sign-off sharing the machine,
       2835 s. With the model, its bench and its fault (run H, alone):
       2847 s, 47.5 minutes (run I, the same work: 2955 s), **over the
       45** after cutting the core's own
       start-up runs to 5 us after enable and the model's whole-circuit
       runs to 0.45 us (doc/failures.md); about 119 to 123 minutes on a
       machine 2.5 times slower, against the hard 120: open in signoff/pending
       (ci_time; closed by run S, see X6). `make sim` took 6.4 minutes, more than the few minutes
       aimed at: the readout's segments need their 1.5 us
       (the 200 ohm segment leaves the 0.5 % band only 0.83 us after its
       step)
   * - W1 trim error quoted in IOUT, not in the conductance read
     - run H's ss_cold readings are -2.96 to -3.44 % of shunt conductance
       where trim_err_pct says 2.41 %; the readout unit's random error is
       1.35 to 1.9 % of shunt conductance at one sigma
     - medium
     - open: the next stage (the trim as a per-part calibration,
       trim_err_pct in % of shunt conductance, a mismatch-trim run)
     - none yet; the stretch row trim is still judged in % of IOUT (run J)
   * - W2 offset shown at typical only, the hot corner over the V3 test
     - 30 samples at ss_hot: sigma 2.575 mV (run D), one-sided 90 % bound
       3.12 mV, over the 3 mV limit; det_gain lower still at ff_hot_lv,
       sf_hot_lv and ss_hot_bcs
     - high
     - open: the next stage (sigma at most 2.4 mV at ss_hot and ff_hot_lv
       by design, recorded with 30 samples)
     - none yet; the offset row at tt: 2.30 mV (run J, every block
       extracted)
   * - W3 no package and no decoupling on the supply
     - VDD fed from an ideal source through 0.5 ohm; behind a 1 nH bond
       wire with no on-chip decoupling the centre tap's 2f0 current swells
       the common mode and reaches the amplifier and bias block: at tt the
       readout bench read 289.7 to 292.0 mV (301.3 to 301.8 before) and a
       2f0 common mode of 16.9 mV (7.0 before) (run O, every block
       extracted, no decoupling)
     - high
     - the fixture feeds VDD through 1 nH in series with 0.2 ohm in every
       whole-circuit bench; habiq_core carries the IP's decoupling, Ca
       19.8 pF of thin-oxide MOS directly and Cb 39.5 pF through Rb
       3.97 ohm of rsil (kit models): the package resonance damped near
       0.70 GHz (10.6 ohm peak, Q about 2.5, below f0/2), 2.19 ohm at 2f0,
       13 times below the coil's 29 ohm common-mode impedance; gate leakage
       2.1 to 5.5 uA at 1.32 V over temperature. The datasheet states what
       the IP needs outside it
     - readout at tt with the decoupling: 300.8 to 301.2 mV, 2f0 common
       mode 5.85 mV (run O); every whole-circuit row with the bond-wire
       fixture at every corner (run J)
   * - W4 the model agreement leans towards the model
     - the model bench starts its whole-circuit runs at the model's own VT
       and judges them on the loop's slow tail: against the readout bench
       the agreement is 0.37 to 0.93 %, not 0.09 to 0.46 %
     - medium
     - open: the next stage (start from a state the model does not set,
       refuse a reading unsettled to 0.1 %)
     - none yet; model_agreement as before (run J)
   * - W5 tail source bus tied to VSS under the readout unit only
     - the four tail units' currents ran along the Metal2 bus to one strap
       at x = 0 under the readout unit: their sources 0.11 to 0.24 mV above
       its own, a readout 0.1 to 0.2 % high, growing with G; the comment
       claimed the opposite
     - low
     - every unit (T1, T2, O, T3, T4) strapped from the bus to a Metal5 VSS
       plane by its own two equal via stacks (3 via levels, 84 vias, about
       0.32 ohm each, the same for every unit, so its drop is common); the
       comments say so. By hand (Metal2 to 5 0.088 ohm/sq typical, 0.103
       high): the plane's drop across the array, nearly linear, cancels
       about the centre; the residual V_O - mean(V_T) is at most
       (5/4)·I_u·(R□/H)·d = 0.047 mV (0.055 mV at high sheet resistance;
       I_u 0.85 mA, plane height H 17.7 um, unit pitch d 8.84 um), and a
       1-D ladder of bus, plane and stacks gives -0.009 mV (0.01 % of the
       readout) where the old layout gives 0.138 to 0.234 mV
     - the layout (layout/core.py) and the hand estimate above; DRC zero,
       LVS matched (run J)
   * - W6 a target leaving overshoots far past the regulated amplitude
     - 200 to 600 ohm in 10 ns: 668 mV at tt and 661 mV at ff_cold, v(TP)
       1.50 and 1.62 V; 100 ohm to open 1.71 V, v(TP) 2.0 to 2.1 V
     - medium
     - the step bench steps back to 600 ohm at 4.5 us and prints the peak
       and the largest gate-source, drain-source, gate-drain and gate-bulk
       voltages of the pair and the rectifiers (the start-up bench too);
       the reverse sweep (`make reverse`, benches/reverse.toml) gives the
       rate the loop follows: a fall of 3.33 mS in 10 ns, 100 ns, 300 ns
       and 1 us overshoots 121, 52, 21.6 and 7.3 % at tt and 115, 33, 13.0
       and 4.1 % at ff_cold, so falls up to about 11 mS/us stay within
       25 % (rises at any rate: the forward step overshoots at most
       0.20 %). Largest device voltage at the 10 ns fall: the pair's gate
       over the substrate, 1.63 V at ff_cold (1.51 V at tt), under the
       kit's 1.65 V
       (process specification, sections 2.1 and 2.2: V_GS at most 1.65 V at
       125 C; BV_DSS at least 2.0 V); a target moving mechanically changes
       the conductance far slower (about 0.3 mS/us for 3.3 mS in 10 us), so
       no device is overstressed at a realistic rate of shunt change (the
       supply settled before EN, as in every bench; power-up: X8) and no
       amplitude limit was added
     - run P (reverse sweep at tt and ff_cold, every block extracted); the
       step bench's reverse figures at every corner (run J): 654 to 667 mV
       (115 to 125 % over the regulated amplitude), the pair's gate over
       the substrate at most 1.63 V (ff_cold), its drain-source voltage at
       most 0.75 V, the rectifiers' terminals at most 0.88 V apart; run W
       (`make reverse` on run S's faster loop): 11 mS/us overshoots 16.7 %
       at tt and 11.2 % at ff_cold, 33 mS/us 41 and 28 %, the pair's gate
       over the substrate at most 1.64 V (10 ns fall, ff_cold); a release
       from 100 ohm to open in 10 ns reaches 2.05 V at tt and stopped the
       ff_cold run (timestep too small): a bound is a later stage's (X1)
   * - W7 CI over its 30-minute aim and over 12,000 s of runs
     - CI 3370 s on 8 cores, about 23,000 core-seconds: on 2 cores it would
       not land
     - high
     - cuts, each shown to move no figure by a tenth of its margin: a cycle
       peak fitted over every sample of the cycle frees the maximum step
       from 20 to 30 ps (12 % a run; run K); the start-up noise ends 2.25 us
       after enable (18 % a start-up run; run N); run lengths to what each
       row can pass (start-up 5.6 us, the core's start-up 2.2 us, step
       5.5 us, offset 1.0 us: runs M and J), the detector at 10 ps (57 % a
       detector run; run Q); dummies on one net left out of the extracted
       netlists; the two lanes of the sign-off never run more simulations
       than cores. A shorter stability window was refused (run L)
     - run J: 7351 s of wall time (over even CI's hard 120 minutes) and
       43,674 s of summed run time on 8 cores: **unmet**; this machine
       simulates about 2.2 times slower than the one that recorded run H.
       After run J, not run through a whole CI: all cores to habiq.toml so
       that its faults rerun in one wave, the model bench's pair runs at
       10 ps (expected about 100 minutes). Since (X6), run S: 1612 s on 8
       cores and 9987 s of summed run time, within the 30 minutes and the
       12,000 s; the cost in machine-independent units stays open
       (signoff/pending, whole_us and cost_per_us); each bench's time in
       README.md
   * - X1 nothing bounds the tail when the amplitude cannot be reached
     - a 20 ohm TP-TN short at tt: VT 1.187 V, 14.8 mA of supply; EN tied
       to VDD through a 1 us ramp: 1.32 V differential at ff_cold
     - high
     - open: a later stage (a bound on the tail or the amplifier's output,
       the amplifier held low until the bias block runs, a REG pin)
     - none yet; run W (`make reverse` on run S's circuit) shows the case
       out of range: a release from 100 ohm to open in 10 ns reaches
       1745 mV differential and 2.05 V gate-bulk at tt and stops the
       ff_cold run (timestep too small)
   * - X2 the accuracy over temperature holds the coil at 27 C
     - the coil ladder has no temperature coefficient, so G0 (about 80 %
       coil) does not move at -40 and 85 C
     - high (a statement)
     - open: a later stage (the datasheet's statement, G0's sensitivity,
       a readout with the ladder's metal coefficient)
     - none yet
   * - X3 IOUT's compliance is neither stated nor swept
     - every bench holds IOUT at an ideal 0.6 V; a PMOS diode receiver at
       1.08 V, ss, -40 C puts the pin at 0.38 to 0.53 V
     - medium-high
     - open: a later stage (the mirror bench swept over IOUT's voltage,
       the compliance window in the pin table)
     - none yet
   * - X4 the centre-tap lead is simulated with zero impedance
     - a 0.3 to 0.5 nH lead is 5.6 to 9.3 ohm at 2f0 against the
       decoupling's 2.2 ohm
     - medium
     - open: a later stage (a recorded readout with the lead and other
       couplings of the coil halves)
     - none yet
   * - X5 what the LEF and datasheet owe an integrator
     - EN drives only gates (about 0.65 um²) and the LEF gives no
       ANTENNAGATEAREA; OBS leaves TopMetal2 open over the amplifier and
       bias block; the datasheet omits the current with EN low, IOUT's
       state while disabled and when IOUT is valid after EN
     - low-medium
     - open: a later stage
     - none yet; the LEF is judged by signoff's lef check as now (run S)
   * - X6 the sign-off's cost: the bias block 44 % of every whole-circuit
       run, about 190 us of the whole circuit a CI
     - 0.2 us of the readout deck at tt: 10.96 s with every block
       extracted, 6.16 s with the bias block ideal, 4.61 s with the
       amplifier ideal too; a CI on 2 cores needs about 7,400 s on the
       review's machine, over CI's 7,200
     - high
     - the lean bias block (21 MOS and one HBT, was 43 MOS); the core's
       tail units on one drain node (21 to 15 simulated MOS); start-up and
       step runs that end at a settle check in the deck (no paused
       transient: ngspice 45 corrupts its memory at a resume on this
       circuit); the core's start-up ended by autostop once t_start is
       measured; the step back out of CI (`make reverse`); starting states
       at each corner's own settled state (benches/states.sp, generated);
       stability in one 1.5 us run with both injections; the readout as
       four 0.8 us runs from each shunt's own state; offset runs 0.6 us;
       the step at 0.5 us; a faster loop (10 pF, 65.4 deg worst). Refused:
       the amplifier without its kick, 7.5 pF, a 1 us settle hold (each in
       doc/failures.md)
     - run S: CI 1612 s on 8 cores, 9987 s of summed run time, every
       configuration SIGNOFF PASS; **110.27 us** of the whole circuit
       (**unmet**, 80; signoff/pending, whole_us); run Z: one whole-circuit
       microsecond 0.726 of the review's per time point (median of ten
       pairs, series medians 0.650 and 0.769: not shown with a margin,
       signoff/pending, cost_per_us); run T: 5420 s under `taskset -c 0,1`,
       every configuration SIGNOFF PASS, within CI's 120 minutes here
       (about 16,000 s on a machine 3 times slower)
   * - X7 the start-up's last microsecond is the bias block's tail
     - ss_cold, 200 ohm: the amplitude follows the string's common mode,
       VRN within 0.5 % only 2.6 us after EN; start-up settle 2.34 us
     - medium
     - the lean bias block: every line within 0.5 % of its final value
       within 0.5 us of enable at every corner; bias_start prints
       t_lines_us (a figure, no row)
     - run S: t_lines_us 0.359 to 0.412 us (extracted bias block, four
       corners); startup_settle 1.558 us worst (ss_cold, 200 ohm; 2.342 in
       run J); the amplitude's remaining tail after a change of state
       (about 0.26 us) follows the string's lines under the core's load
       (run V, doc/failures.md), the next lever on the runs' length
   * - X8 power-up with EN tied high unstated
     - EN tied to VDD, fast supply ramp: the pair past 1.65 V
     - high
     - pin table: EN raised once VDD is in range; bound open (X1)
     - none: no bench powers up with EN high
