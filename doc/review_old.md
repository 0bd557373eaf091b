# Habiq review table

Each finding of the plan's design review (R1 to R15) and of its second review
of the plan (S1), with the test or run that answers it and its result. Figures
come from the schematic (first-cut transistors with estimated wire loads; the
core is not drawn yet) in the runs A, B and C named in README.md
("Results"), all of 2026-12-25. A finding whose row is still open says so and
stands in signoff/pending.

| finding | answered by | result |
|---|---|---|
| R1 replica does not cancel the pulsed conduction | law g·A/2 = Vr/2 + dV_pk in the plan; rectifiers PMOS 120u/0.2u in weak to moderate inversion; detector bench (vr_300_mv, det_gain) at every corner; amplitude rows | detector (run C): Vr for 300 mV 208.8 mV at tt, 216.2 ss_cold, 208.6 ss_hot, 209.7 ff_cold; det_gain 0.366 to 0.393. Amplitude 298.1 to 313.7 mV over corners and shunts (run A): met |
| R2 offset budget too loose | PMOS rectifiers with bulk tied to source (W·L = 24 um² each), current sources L = 2 um, W·L 50 um²; offset row (30 fixed-seed samples at tt); det_gain from the detector bench | offset sigma 2.68 mV of 30 samples at tt against at most 3 mV (run A): met, with 11% left |
| R3 loop crossing at the hold pole | hold node 25 uA into 2.5 pF (10 V/us, pole above 40 MHz); EA about 2.5 MHz unity gain; stab at 200 and 600 ohm at every corner; step and startup rows | phase margin 76.0 to 92.2 deg, unit loop gain at 2.2 to 8.2 MHz (run B); step settles in at most 0.58 us, overshoot at most 0.21 %; startup settles in at most 2.29 us (run A): met |
| R4 settle windows blind to an unsettled loop | benches/post/habiq_meas.py: final value from the cycle peaks of the last 1 us, settle only when the ±2% band then holds 2 us, readout segments settled to ±0.5%; tests/test_meas.py (a ringing envelope that never settles fails, a late settling without hold fails, a short run fails) | tests pass (make pytest) |
| R5 readout mirror at the tail's V_DS | one unit of the tail and its cascode from the same VC (cells/habiq_mirror.sp); mirror bench (benches/mirror.sp, 4·IOUT/I_T at 1.55 and 3.12 mA) at every corner; model_agreement waits for the model | 4·IOUT/I_T 0.992 to 1.005 at both currents over the four corners, CS 0.42 to 0.73 V (run C); model_agreement open (signoff/pending: not built) |
| R6 stab bench could not see the loop | stab runs in transient on the oscillating circuit, nine-tone series and shunt injection between EA OUT and VT, single-bin DFTs, phase at unit loop gain (benches/stab.sp, benches/post/meas.py stab); tests/test_meas.py: a two-pole loop of known margin | tests pass (make pytest); on the circuit the combined loop gain falls as 1/f through the crossing at every corner (run B). A window that opened while the loop was still settling read 72.9 deg at ss_hot (run A); moved, see docs/failures.md |
| R7 fast ramp does not prove a kick-free start | bias_start bench: EN step from the .op with EN low, a 10 ms VDD ramp with EN following VDD, a .dc sweep of VDD from 0 (rows bias_startup, bias_ramp, bias_dc) | EN to bias settled at most 0.64 us; ramp and DC-sweep currents 1.000 of the step's at every corner (run A): met |
| R8 tank capacitance split did not close | pair 120u/0.13u (about 0.16 pF differential), table in README.md; readout's f_osc_ghz and inl_pct_span | 1.489 GHz at tt, 1.446 to 1.521 over the corners; INL 0.73 to 1.52 % of span over the corners (1.08 at tt, the row's corner) (run A) |
| R9 centre-tap common mode near 2f0 | coil ladder with mirrored sections coupled (k = 0.5, stated in coil/coil_ladder.sp); readout's vcm_2f_mv; detector's cm_shift_mv (30 mV of 2f0 common mode) | 2f0 common mode at the centre tap 5.1 to 6.1 mV (run A); amplitude-equivalent shift of 30 mV of 2f0 common mode 7.5 to 10.5 mV on the detector alone, pair off (run C); the amplitude rows, run with the coupled coil, are met |
| R10 CI would run for hours | trrandom only in startup (3 GHz band); other benches from an .ic near the settled state (benches/settled.sp); readout as one stepped transient; 217 us of whole-circuit time per run; minutes from the timed runs | run A took 27 minutes on 8 cores (README.md); 1.0 minute a simulated microsecond at ss_cold |
| R11 rectifiers simulated quasi-statically | rectifier devices rfmode=1 at L = 0.2 um, W = 120 um (cells/habiq_core.sp); detector bench with those devices; amplitude rows | detector and amplitude rows met with the kit's non-quasi-static model on (runs A, C) |
| R12 wrong sign of the reference's temperature slope | Vr hangs from an npn V_BE (net CTAT); bias_start prints vr_mv; amplitude rows at ss_hot and ss_cold | Vr at the bias block 216.1 mV ss_cold, 211.2 tt, 206.4 ss_hot (run A's bias_start); amplitude 303.8/302.5 mV at ss_cold, 299.9/298.1 at ss_hot (600/200 ohm, run A) |
| R13 NMOS fallback not the same topology | the plan names the NMOS peak detector a different design; not built, so no run | not built (no run needed) |
| R14 offset split left nothing for the EA load | EA input pair 35u/9u (315 um² each), load 120u/2u (240 um²); offset row | offset sigma 2.68 mV at tt (run A): met |
| R15 detector bench needs a block that drawing removes | detector bench drives habiq_core itself (VT at VSS, sines into TP/TN through 150 ohm, VB/VRP/VRN through 3 kohm, PKM/PKR at the ports) | runs on the schematic core; on the extracted core once drawn (pending: layout) |
| S1 stab bench leaves out the tail gate's loading | series voltage injection and shunt current injection at the same node, two runs; T = (Tv·Ti - 1)/(Tv + Ti + 2); tests/test_meas.py: test_loaded_loop_seen_through_both_injections (a loop whose second pole comes from a heavy load, where the voltage ratio alone reads about 80 deg and the combined T the true margin) and test_combine_tian_recovers_loaded_gain | fixed; on the circuit (run B) the combined T crosses unity at 2.2 to 8.2 MHz with 76.0 to 92.2 deg |
