# fuku::pair: input offset of the user's pair

Cell: fuku_pair_nfet_01v8_lvt_w2_l0p5_nf16_abba_d2
(`fuku::pair -dev nfet_01v8_lvt -w 2 -l 0.5 -nf 16 -pattern ABBA -dummies 2`).
Bench: prims/benches/pair.sp. 20 uA a side, both drains at 0.9 V, gate A at 0.72 V; a
behavioural loop moves gate B until the drain currents are equal, and prints
`vos_mv = v(gb) - v(ga)`.

| figure | value | run |
|---|---:|---|
| sigma of vos_mv, extracted netlist, 30 samples | 1.82 mV | `make signoff-prims`, tt, 27 C, commit abca67f (capacitance only) and d642cd9 (with wire resistance) (limit: at most 3 mV) |
| sigma of vos_mv, fuku's own netlist, seeds 1..60 | 1.82 mV | `bash tests/test_pairbench.sh`, tt, 27 C, commit abca67f |
| hand estimate | 1.93 mV | sqrt(2) x 5.456 mV um / sqrt(2 um x 0.5 um x 16) |
| vos_mv moved by +1 mV, -1 mV, +10 mV at gate B | -1.000, +1.000, -10.000 mV | `bash tests/test_pairbench.sh` |

The hand estimate takes the kit's threshold mismatch of one nfet_01v8_lvt
(`sw_mm_vth0`, 5.456 mV um, in the kit's continuous models_global.spice), 16 fingers of
1 um2 a side, and the difference of two sides. It leaves out the oxide term (under 0.2 mV
here). Simulation and hand estimate agree within 6 %.

The planted source shows the loop's sense and gain: a device B that needs 1 mV more on its gate
reads as vos_mv 1 mV lower, with no loss in the loop.

Only tt was run. The row's limit is judged by signoff at tt.
