# prims/catalog.tcl: the three sizes of each primitive as fuku:: calls
# (fuku-tiles: architecture, section 2). The user's call is the middle one. Each catalog ring is
# drawn again in its context (fuku::ringed): the enclosed cell and its ring, for lvs.
# Each entry: primitive, size, call.
set fuku::catalog {
    mos  small {fuku::mos -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 2}
    mos  user  {fuku::mos -dev nfet_01v8_lvt -w 5 -l 0.35 -nf 40 -name csa_in}
    mos  large {fuku::mos -dev nfet_03v3_nvt -w 10 -l 0.5 -nf 4}
    pair small {fuku::pair -dev nfet_01v8_lvt -w 1 -l 0.35 -nf 2 -pattern ABBA -dummies 1 -name pair_small}
    pair user  {fuku::pair -dev nfet_01v8_lvt -w 2 -l 0.5 -nf 16 -pattern ABBA -dummies 2}
    pair large {fuku::pair -dev pfet_01v8_lvt -w 4 -l 1 -nf 32 -pattern ABAB -dummies 2 -name pair_large}
    mirror small {fuku::mirror -dev nfet_01v8_lvt -l 0.35 -ratio 1:1}
    mirror user  {fuku::mirror -dev pfet_01v8_lvt -l 0.5 -ratio 1:25 -centroid}
    mirror large {fuku::mirror -dev nfet_01v8_lvt -l 1 -ratio 1:4:8 -centroid -gate split}
    mimarray small {fuku::mimarray -unit_um 5 -count 1}
    mimarray user  {fuku::mimarray -unit_um 10 -count 4 -centroid}
    mimarray large {fuku::mimarray -unit_um 10 -count 16 -ratio 1:3 -centroid}
    resarray small {fuku::resarray -dev res_xhigh_po -w 0.35 -units 4 -ratio 1:1 -dummies 1}
    resarray user  {fuku::resarray -dev res_xhigh_po -w 0.69 -units 8 -ratio 1:30 -dummies 1}
    resarray large {fuku::resarray -dev res_xhigh_po -w 1.41 -units 20 -ratio 1:10 -dummies 2 -taps 4}
    guardring small {fuku::guardring -around pair_small -kind psub}
    guardring user  {fuku::guardring -around csa_in -kind psub}
    guardring large {fuku::guardring -around pair_large -kind nwell}
    ringed small {fuku::ringed -around pair_small -kind psub}
    ringed user  {fuku::ringed -around csa_in -kind psub}
    ringed large {fuku::ringed -around pair_large -kind nwell}
}
