# Crossings

Not rerun on the hard IP: run E below was made before the error amplifier
and the bias block were drawn, with their schematics and estimated wire
loads, and before the IP's own decoupling and the bond-wire fixture.
benches/crossings.toml now names all three blocks' extracted netlists, so
`make crossings` would run the current circuit; the W2 offset corners
(ff_hot_lv, sf_hot_lv, ss_hot_bcs) are the next stage's.

Each block's shortest bench run once at the crossings that the
specification's ranges allow beyond the four sign-off corners, outside CI
(`make crossings`, configuration benches/crossings.toml), on the extracted
core (`make extract`) with the schematics of habiq_bias and habiq_ea. Run E,
2026-12-25, with the error amplifier's start-up kick in (it acts only from
the enable state, which none of these benches passes through): `signoff sim benches/crossings.toml detector mirror --corner ...`
(detector 235 s and mirror 3 s at the longest, beside other work) and
`signoff sim benches/crossings.toml bias_start readout --corner ...`
(bias_start 14 s, readout 502 s at the longest), these two with the
bias string's R1 at 52.3u.

| crossing | process | supply | temp | passives |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 V | -40 C | wcs |
| ff_hot_lv | ff | 1.08 V | 85 C | bcs |
| ss_hot_bcs | ss | 1.08 V | 85 C | bcs (passives against transistors) |
| ff_cold_wcs | ff | 1.32 V | -40 C | wcs (passives against transistors) |
| sf_hot_lv | sf | 1.08 V | 85 C | typical |
| fs_cold_lv | fs | 1.08 V | -40 C | typical |

## habiq_core: detector bench (pair off, tank driven at 270, 300, 330 mV)

| crossing | det_gain | vr_300_mv | cm_shift_mv |
|---|---|---|---|
| ss_cold_hv | 0.412 | 225.6 | 11.3 |
| ff_hot_lv | 0.378 | 213.0 | 10.3 |
| ss_hot_bcs | 0.384 | 214.1 | 11.0 |
| ff_cold_wcs | 0.406 | 223.5 | 10.4 |
| sf_hot_lv | 0.381 | 214.9 | 10.1 |
| fs_cold_lv | 0.408 | 223.7 | 11.5 |

vr_300_mv lies within the project's row replica_calibration (189 to 233 mV)
at every crossing.

## Readout unit in the core's tail array: mirror bench (4·IOUT/I_T)

| crossing | at 1.55 mA | at 3.12 mA | at 4.0 mA | CS at 3.12 mA, V |
|---|---|---|---|---|
| ss_cold_hv | 0.994 | 0.995 | 0.995 | 0.682 |
| ff_hot_lv | 0.995 | 0.994 | 0.991 | 0.617 |
| ss_hot_bcs | 1.000 | 1.000 | 1.000 | 0.520 |
| ff_cold_wcs | 0.990 | 0.992 | 0.991 | 0.775 |
| sf_hot_lv | 0.999 | 0.999 | 0.998 | 0.545 |
| fs_cold_lv | 1.000 | 1.000 | 0.999 | 0.528 |

Within 1 % of 1/4 at every crossing and current (R5, V2).

## habiq_bias: bias_start bench

| crossing | t_en_us | ramp_ratio | dc_ratio | vr_mv |
|---|---|---|---|---|
| ss_cold_hv | 0.564 | 1.000 | 1.000 | 222.5 |
| ff_hot_lv | 0.592 | 1.000 | 1.000 | 211.9 |
| ss_hot_bcs | 0.563 | 1.000 | 1.000 | 213.7 |
| ff_cold_wcs | 0.614 | 1.000 | 1.000 | 222.0 |
| sf_hot_lv | 0.611 | 1.000 | 1.000 | 212.1 |
| fs_cold_lv | 0.561 | 1.000 | 1.000 | 221.3 |

Within the rows' limits (t_en_us at most 1 us, ratios 0.95 to 1.05). VC at
fast-hot-low-supply, open in the first cut (35 mV low, the tail drain at
0.22 V): at ff_hot_lv the readout unit's ratio stays within 1 % up to 4 mA
(table above), and the readout below holds its amplitude and order.

## Whole circuit with the error amplifier: readout bench

| crossing | amplitude, mV | gain, uA/mS | INL, % of span | IDD at 200 ohm, mA | f_osc, GHz | ordered |
|---|---|---|---|---|---|---|
| ss_cold_hv | 299.8 to 300.5 | 129.75 | 0.11 | 3.54 | 1.458 | 1 |
| ff_hot_lv | 300.7 to 301.8 | 136.63 | 0.24 | 3.72 | 1.511 | 1 |
| ss_hot_bcs | 303.3 to 304.2 | 137.21 | 0.44 | 3.71 | 1.533 | 1 |
| ff_cold_wcs | 299.2 to 301.1 | 130.22 | 0.30 | 3.57 | 1.440 | 1 |
| sf_hot_lv | 299.0 to 299.9 | 136.22 | 0.38 | 3.69 | 1.494 | 1 |
| fs_cold_lv | 299.6 to 300.6 | 130.80 | 0.23 | 3.54 | 1.476 | 1 |

Every block works at every crossing and every row that its bench feeds is
met there; no case needed a mend or a row of its own. The readout gain
spreads from 129.8 to 137.2 uA/mS over the crossings (the stretch row trim
is judged by the model of the next stage).
