* The settling rule's constants (review finding R4): read into the start-up
* and step decks, and read by benches/post/habiq_meas.py (SETTLE_BAND,
* SETTLE_FINAL, SETTLE_HOLD and the deck check's CHECK_*), so deck and post
* script share one copy (tests/test_benches.py checks the decks read this
* file and define none of these names themselves).
* The post script's rule: final value = mean of the cycle peaks over the last
* settle_final of the record; settle = last exit from the +-settle_band band;
* no figure unless the band then holds for settle_hold up to the record's end.
.param settle_band=0.02
.param settle_final=1u
.param settle_hold=2u
* The decks' check (benches/settle_check.sp), run on the first transient's
* record at t_check = event + allowance + settle_hold + check_margin: the
* largest v(tp) - v(tn) in each check_win window over the last
* max(settle_final, settle_hold + check_margin) must lie within +-check_band
* of the mean of those maxima over the last settle_final; else the run is
* dropped and a fresh transient to the deck's cap is run and written. The
* band is a quarter tighter than the post script's and the span check_margin
* longer than its hold, so a record that the check passes holds the post
* script's band for its hold with room: the check decides only the run's
* length, the post script judges the record it gets.
.param check_band=0.015
.param check_margin=0.2u
.param check_win=20n
.csparam ckband={check_band}
.csparam ckwin={check_win}
.csparam ckfinal={settle_final}
.csparam ckspan={max(settle_final, settle_hold + check_margin)}
