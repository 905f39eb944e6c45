# prims/sweep.tcl: more sizes of each primitive, at the edges of the parameter space, drawn by
# `make prims` beside the catalog and run through DRC, LVS and PEX by signoff/sweep.toml.
# Each entry: primitive, what it covers, call.
set fuku::sweep {
    mos  {pfet, narrowest, one finger}      {fuku::mos -dev pfet_01v8_lvt -w 0.42 -l 0.35 -nf 1}
    mos  {pfet, odd fingers}                {fuku::mos -dev pfet_01v8_lvt -w 3 -l 0.5 -nf 7 -name sw_pmos}
    mos  {longest gate}                     {fuku::mos -dev nfet_01v8_lvt -w 0.42 -l 20 -nf 1}
    mos  {nvt, narrowest, longest gate}     {fuku::mos -dev nfet_03v3_nvt -w 0.42 -l 0.905 -nf 3}
    mos  {width between contact steps}      {fuku::mos -dev nfet_01v8_lvt -w 0.55 -l 0.35 -nf 5 -name sw_nmos}
    pair {pfet ABBA, narrowest, no dummies} {fuku::pair -dev pfet_01v8_lvt -w 0.42 -l 0.35 -nf 2 -pattern ABBA -dummies 0}
    pair {pfet ABBA, three dummies}         {fuku::pair -dev pfet_01v8_lvt -w 1.5 -l 0.5 -nf 4 -pattern ABBA -dummies 3}
    pair {nvt ABAB}                         {fuku::pair -dev nfet_03v3_nvt -w 2 -l 0.5 -nf 4 -pattern ABAB -dummies 1}
    pair {nfet ABAB, narrowest}             {fuku::pair -dev nfet_01v8_lvt -w 0.42 -l 0.35 -nf 2 -pattern ABAB -dummies 0}
    pair {long gates}                       {fuku::pair -dev nfet_01v8_lvt -w 0.6 -l 2 -nf 6 -pattern ABBA -dummies 1}
    mirror {pfet one row, no dummies}       {fuku::mirror -dev pfet_01v8_lvt -w 0.42 -l 0.35 -ratio 1:2 -dummies 0}
    mirror {one row, two outputs, split}    {fuku::mirror -dev nfet_01v8_lvt -w 2 -l 0.5 -ratio 2:3:1 -gate split}
    mirror {centroid, three odd counts}     {fuku::mirror -dev nfet_01v8_lvt -l 0.35 -ratio 1:3:5 -centroid -name sw_mirror}
    mirror {nvt centroid, two dummies}      {fuku::mirror -dev nfet_03v3_nvt -w 0.6 -l 0.5 -ratio 1:8 -centroid -dummies 2}
    mirror {pfet centroid split, 1:1}       {fuku::mirror -dev pfet_01v8_lvt -w 1.5 -l 1 -ratio 1:1 -centroid -gate split}
    mimarray {smallest unit}                {fuku::mimarray -unit_um 2 -count 1}
    mimarray {one capacitor, three columns} {fuku::mimarray -unit_um 4 -count 6}
    mimarray {ratio 1:1, centroid}          {fuku::mimarray -unit_um 6 -count 4 -ratio 1:1 -centroid}
    mimarray {ratio, no centroid}           {fuku::mimarray -unit_um 3 -count 6 -ratio 1:2}
    resarray {2:2, no dummies}              {fuku::resarray -dev res_xhigh_po -w 0.69 -units 2 -ratio 2:2 -dummies 0}
    resarray {narrowest, three taps}        {fuku::resarray -dev res_xhigh_po -w 0.35 -units 3 -ratio 4:4 -dummies 1 -taps 3}
    resarray {2.85 um wide}                 {fuku::resarray -dev res_xhigh_po -w 2.85 -units 2 -ratio 2:6 -dummies 1}
    resarray {widest, one square}           {fuku::resarray -dev res_xhigh_po -w 5.73 -units 1 -ratio 1:1 -dummies 3}
    guardring {psub around a pfet mos}      {fuku::guardring -around sw_pmos -kind psub}
    guardring {nwell around an nfet mos}    {fuku::guardring -around sw_nmos -kind nwell}
    guardring {psub around a mirror}        {fuku::guardring -around sw_mirror -kind psub}
    ringed {psub around a mirror, in context}   {fuku::ringed -around sw_mirror -kind psub}
    ringed {nwell around a pfet mos, in context} {fuku::ringed -around sw_pmos -kind nwell}
}
