# prims/sweep.tcl: more sizes of mos and pair, at the edges of the parameter space, drawn by
# `make prims` beside the catalog and run through DRC, LVS and PEX by signoff/sweep.toml.
# Each entry: primitive, what it covers, call.
set fuku::sweep {
    mos  {pfet, narrowest, one finger}      {fuku::mos -dev pfet_01v8_lvt -w 0.42 -l 0.35 -nf 1}
    mos  {pfet, odd fingers}                {fuku::mos -dev pfet_01v8_lvt -w 3 -l 0.5 -nf 7}
    mos  {longest gate}                     {fuku::mos -dev nfet_01v8_lvt -w 0.42 -l 20 -nf 1}
    mos  {nvt, narrowest, longest gate}     {fuku::mos -dev nfet_03v3_nvt -w 0.42 -l 0.905 -nf 3}
    mos  {width between contact steps}      {fuku::mos -dev nfet_01v8_lvt -w 0.55 -l 0.35 -nf 5}
    pair {pfet ABBA, narrowest, no dummies} {fuku::pair -dev pfet_01v8_lvt -w 0.42 -l 0.35 -nf 2 -pattern ABBA -dummies 0}
    pair {pfet ABBA, three dummies}         {fuku::pair -dev pfet_01v8_lvt -w 1.5 -l 0.5 -nf 4 -pattern ABBA -dummies 3}
    pair {nvt ABAB}                         {fuku::pair -dev nfet_03v3_nvt -w 2 -l 0.5 -nf 4 -pattern ABAB -dummies 1}
    pair {nfet ABAB, narrowest}             {fuku::pair -dev nfet_01v8_lvt -w 0.42 -l 0.35 -nf 2 -pattern ABAB -dummies 0}
    pair {long gates}                       {fuku::pair -dev nfet_01v8_lvt -w 0.6 -l 2 -nf 6 -pattern ABBA -dummies 1}
}
