# fuku::mirror: ratio of the user's mirror

Cell: fuku_mirror_pfet_01v8_lvt_w1_l0p5_r1x25_cc_d1
(`fuku::mirror -dev pfet_01v8_lvt -l 0.5 -ratio 1:25 -centroid`, default -w 1).
fuku::mirror drew 2 reference and 50 output fingers of 1 um by 0.5 um in 3 rows, each device's
gate centroid at the array's centre (tcltest mirror-centroid-1: 0.0 nm apart).
Bench: prims/benches/mirror.sp. 4 uA into the reference, a diode (d0 on g); d1 held at d0's
voltage; prints `ratio_err_pct = |I(d1) / (25 I(d0)) - 1| x 100`.

| figure | value | run |
|---|---:|---|
| ratio_err_pct, tt / ss / ff, extracted with wire resistance | 0.0103 / 0.0095 / 0.0113 % | `make signoff-prims`, commit d642cd9 (limit: at most 2 %) |
| ratio_err_pct, fuku's own netlist, mismatch off | 2e-11 % | `bash tests/test_mirrorbench.sh`, tt, commit d642cd9 |
| one output finger taken out / added / one reference finger taken out | 2.000 / 2.000 / 100.0 % | `bash tests/test_mirrorbench.sh`, tt, commit d642cd9 |
| ratio with mismatch, 300 samples, extracted | 25.0, sigma 1.83 (7.3 %) | `signoff sim signoff/primitives.toml mirror --corner tt --samples 300`, on the cell before commit d642cd9 moved its straps 0.16 um (the same rows and fingers) |

The row of the specification has no mismatch samples; it holds at every corner with a margin of
about 180 times. With mismatch, the default unit of 1 um by 0.5 um gives the reference only 1 um2
of gate, and the ratio's sigma is 7.3 %. A user who needs the ratio within 2 % under mismatch
draws a wider unit: sigma falls as one over the square root of the reference's gate area, so
about 13 times the area (-w 13, or more fingers) for 2 % at one sigma. This was not run.

The 0.01 % left in the extracted runs is the drop along the source and drain wiring, extracted
with `parasitics = "rc"` in signoff/primitives.toml; with capacitance only, it was 2e-6 %.
