# fuku/rules.tcl: the sky130 rules that fuku draws to, one line a rule, in um,
# named as in the sky130 periodic table of rules; then the model range of each device (DR-10).
# Where fuku draws wider than the rule, the drawing code says so.

namespace eval fuku {
    variable rule
    variable device
}

proc fuku::rule {name value about} {
    variable rule
    set rule($name) $value
}

# --- diffusion and tap
fuku::rule difftap.1    0.150 "diffusion or tap width"
fuku::rule difftap.2    0.420 "transistor width (1.8 V)"
fuku::rule difftap.3    0.270 "diffusion to diffusion spacing"
fuku::rule difftap.8    0.180 "nwell enclosure of p+ diffusion"
fuku::rule difftap.9    0.340 "n+ diffusion to nwell spacing"
fuku::rule difftap.10   0.180 "nwell enclosure of n+ tap"
fuku::rule difftap.11   0.130 "p+ tap to nwell spacing"
fuku::rule difftap.14   0.290 "diffusion width, thick oxide"
fuku::rule difftap.15a  0.300 "diffusion to diffusion spacing, thick oxide"
fuku::rule difftap.15b  0.370 "thick-oxide n+ diffusion to p+ tap spacing"
# --- poly
fuku::rule poly.1a      0.150 "poly width"
fuku::rule poly.2       0.210 "poly to poly spacing"
fuku::rule poly.4       0.075 "poly to diffusion spacing"
fuku::rule poly.7       0.250 "diffusion extension beyond a gate"
fuku::rule poly.8       0.130 "poly extension beyond diffusion (end cap)"
# --- licon
fuku::rule licon.1      0.170 "licon size"
fuku::rule licon.2      0.170 "licon spacing"
fuku::rule licon.5a     0.040 "diffusion enclosure of licon"
fuku::rule licon.5c     0.060 "diffusion enclosure of licon, one direction"
fuku::rule licon.7      0.120 "tap enclosure of licon, one direction"
fuku::rule licon.8      0.050 "poly enclosure of licon"
fuku::rule licon.8a     0.080 "poly enclosure of licon, one direction"
fuku::rule licon.11     0.055 "licon to gate spacing"
fuku::rule licon.14     0.190 "poly licon to diffusion spacing"
fuku::rule licon.9      0.235 "poly licon to tap spacing (licon.9 with psdm.5a)"
# --- li
fuku::rule li.1         0.170 "li width"
fuku::rule li.3         0.170 "li spacing"
fuku::rule li.5         0.080 "li enclosure of licon, one direction"
# --- mcon and metal1
fuku::rule ct.1         0.170 "mcon size"
fuku::rule ct.2         0.190 "mcon spacing"
fuku::rule m1.1         0.140 "metal1 width"
fuku::rule m1.2         0.140 "metal1 spacing"
fuku::rule m1.4         0.030 "metal1 enclosure of mcon"
fuku::rule m1.5         0.060 "metal1 enclosure of mcon, one direction"
fuku::rule m1.6         0.083 "metal1 area, um2"
# --- via and metal2
fuku::rule via.1a       0.150 "via size"
fuku::rule via.2        0.170 "via spacing"
fuku::rule via.4a       0.055 "metal1 enclosure of via"
fuku::rule via.5a       0.085 "metal1 enclosure of via, one direction"
fuku::rule m2.1         0.140 "metal2 width"
fuku::rule m2.2         0.140 "metal2 spacing"
fuku::rule m2.4         0.055 "metal2 enclosure of via"
fuku::rule m2.5         0.085 "metal2 enclosure of via, one direction"
# --- via2 and metal3
fuku::rule via2.1a      0.200 "via2 size"
fuku::rule via2.4       0.040 "metal2 enclosure of via2"
fuku::rule via2.4a      0.085 "metal2 enclosure of via2, one direction"
fuku::rule m3.1         0.300 "metal3 width"
fuku::rule m3.2         0.300 "metal3 spacing"
fuku::rule m3.4         0.065 "metal3 enclosure of via2"
fuku::rule m3.6         0.240 "metal3 area, um2"
# --- latch-up: the rows draw one body tap, beside the diffusion
fuku::rule LU.2         15.000 "diffusion to its tap (n+ to p+ tap; LU.3, p+ to n+ tap, the same), at most"
fuku::rule lu.wmax      14.000 "widest finger: its far edge stays within LU.2 of the row's tap, past the tap's own spacing"
# --- nwell
fuku::rule nwell.1      0.840 "nwell width"
fuku::rule nwell.2a     1.270 "nwell spacing"
# --- mim: cap_mim_m3_1 (Magic layers mimcap over metal3, mimcc up to metal4), via3 and metal4
fuku::rule capm.1       1.000 "mimcap width"
fuku::rule capm.2a      0.840 "mimcap spacing, same bottom plate"
fuku::rule capm.3       0.140 "metal3 enclosure of mimcap"
fuku::rule capm.4       0.140 "mimcap enclosure of via3"
fuku::rule capm.5       0.140 "mimcap spacing to via3"
fuku::rule via3.1       0.200 "via3 size"
fuku::rule via3.4       0.060 "metal3 enclosure of via3"
fuku::rule via3.5       0.090 "metal3 enclosure of via3, two adjacent edges"
fuku::rule m4.1         0.300 "metal4 width"
fuku::rule m4.2         0.300 "metal4 spacing"
fuku::rule m4.3         0.065 "metal4 enclosure of via3"
# --- via4 and metal5, for wiring over the blocks
fuku::rule via4.1       0.800 "via4 size"
fuku::rule via4.4       0.190 "metal4 enclosure of via4"
fuku::rule m5.1         1.600 "metal5 width"
fuku::rule m5.2         1.600 "metal5 spacing"
fuku::rule m5.3         0.310 "metal5 enclosure of via4"
fuku::rule m5.4         4.000 "metal5 area, um2"
# the model's size range of cap_mim_m3_1 (DR-10). The combined continuous model states none; these
# are the kit's own, from its Magic generator (sky130A.tcl, sky130_fd_pr__cap_mim_m3_1_defaults).
# Kept here, not as a device, so that fuku::mos and fuku::pair never take a capacitor for a fet.
fuku::rule cap_mim_m3_1.wmin  2.000 "cap_mim_m3_1 least width"
fuku::rule cap_mim_m3_1.wmax 30.000 "cap_mim_m3_1 greatest width"
fuku::rule cap_mim_m3_1.lmin  2.000 "cap_mim_m3_1 least length"
fuku::rule cap_mim_m3_1.lmax 30.000 "cap_mim_m3_1 greatest length"

# --- devices: Magic layers and the kit's model range (combined continuous models, sky130A).
# lmin for the 01v8_lvt devices is the project's floor of 0.35 um (fuku-tiles: architecture, section 2).
# -class lv: 1.8 V layers; mv: thick-oxide layers.
proc fuku::devicedef {name args} {
    variable device
    set device($name) [dict create {*}$args]
}
fuku::devicedef nfet_01v8_lvt -model sky130_fd_pr__nfet_01v8_lvt -type n -class lv \
    -gate nfetlvt -diff ndiff -diffc ndc -tap psubdiff -tapc psc -well "" \
    -wmin 0.42 -wmax 100 -lmin 0.35 -lmax 20
fuku::devicedef pfet_01v8_lvt -model sky130_fd_pr__pfet_01v8_lvt -type p -class lv \
    -gate pfetlvt -diff pdiff -diffc pdc -tap nsubdiff -tapc nsc -well nwell \
    -wmin 0.42 -wmax 100 -lmin 0.35 -lmax 20
fuku::devicedef nfet_03v3_nvt -model sky130_fd_pr__nfet_03v3_nvt -type n -class mv \
    -gate nnfet -diff mvndiff -diffc mvndc -tap mvpsubdiff -tapc mvpsc -well "" \
    -wmin 0.42 -wmax 100 -lmin 0.5 -lmax 0.908

# --- poly resistor: res_xhigh_po (fuku::resarray). Magic layers: xpolyres, the body, and xpc, its
# head: poly with a licon slot up to li (sky130A.tech). Magic extracts each body with its two heads
# as sky130_fd_pr__res_xhigh_po_<w> with l = body + 0.16 (its device lines, one a width).
fuku::rule poly.9       0.480 "poly resistor spacing to poly or diffusion/tap"
fuku::rule licon.1b     0.190 "licon width in a poly resistor head"
fuku::rule licon.1c     2.000 "licon length in a poly resistor head; the head is licon.1c + 2 li.5 long"
# the kit's widths (sky130_fd_pr__res_xhigh_po_0p35 ... _5p73, combined/rescap) and least length
# (its Magic generator, sky130A.tcl: lmin 0.50); the kit states no greatest length (DR-10)
fuku::rule res_xhigh_po.w    {0.35 0.69 1.41 2.85 5.73} "the widths the kit models, um"
fuku::rule res_xhigh_po.lmin 0.500 "res_xhigh_po least length l"
fuku::rule res_xhigh_po.dl   0.160 "l less the drawn body: Magic extracts l = body + 0.16"

# --- guard ring (fuku::guardring): the ring's tap to what it encloses
fuku::rule poly.5       0.055 "poly on field to tap spacing"
fuku::rule licon.13     0.090 "diffusion or tap licon to npc spacing"
fuku::rule psd.2        0.380 "psdm spacing (merge if less)"
fuku::rule psd.5b       0.125 "psdm enclosure of tap"
fuku::rule nsd.2        0.380 "nsdm spacing (merge if less)"
fuku::rule nsd.5b       0.125 "nsdm enclosure of tap"
