# design/netlist/wiring.tcl: how the parts of design/sizes.json join into fuku_channel.
# One line a part: block, part, then each port of the part's subcircuit and its net. The netlist
# of step 3 (design/netlist/netlist.tcl) and the floorplan of step 5 read this one table (DR-1).
# The circuit is described in design/sizing/sizing.py; the nets named here are its nodes:
#   in        the CSA input: detector, Cf, r_b; the gate of csa_in
#   csa_out   the CSA output (the follower's source), probed by the benches (DR-5)
#   csa_hi    the cascode's drain, the CSA's high-impedance node
#   sh_x      C1's far end, where R_pz and R1's branches meet
#   sh_in     the shaper amplifier's input: R1, R2, C2 and every trim switch's source
#   amp_hi    the shaper amplifier's high-impedance node
#   out       the channel output: the output follower's source, the shaper output
#   rp        the external R_P (Gola et al., section 4), into n1's diode
#   n1_g      n1's filtered gate (nf_r, nf_c): the gate of every nfet mirror output
# A resarray "A and B in series" joins a1 to b0 on a net of its own.
namespace eval fuku::wiring {
    # fuku_channel's ports. buf_tail and ea_tail are the bias currents made for the rebalance
    # loop, which comes in its own issue: until then they are brought out, and the benches tie
    # them to vdd.
    variable ports {in out rp trim0 trim1 buf_tail ea_tail vdd vss}

    # blocks of design/sizes.json that are not joined yet, and why
    variable unwired {
        rebalance "the rebalance loop comes in its own issue; its bias currents leave on buf_tail and ea_tail"
    }

    variable nets {
        csa in       {d csa_d   g in      s vss     b vss}
        csa ring     {b vss}
        csa cas      {d csa_hi  g vcas    s csa_d   b vss}
        csa load     {g0 load_ref d0 load_ref d1 csa_hi g load_g s vdd b vdd}
        csa filt_r   {a0 load_ref a1 load_fm b0 load_fm b1 load_g sub vss}
        csa filt_c   {t load_g  b vdd}
        csa cf       {t in      b csa_out}
        csa rt       {a0 csa_out a1 tm b0 tm b1 vss sub vss}
        csa rb       {a0 tm a1 rb_m b0 rb_m b1 in sub vss}
        csa fol      {d vdd     g csa_hi  s csa_out b vss}
        csa cc       {t csa_hi  b vss}

        bias n1      {g0 rp d0 rp d1 p1_ref d2 csa_out g n1_g s vss b vss}
        bias n2      {d0 load_ref d1 out d2 buf_tail g n1_g s vss b vss}
        bias n3      {d0 n3_ref d1 ea_tail g n3_ref s vss b vss}
        bias p1      {g0 p1_ref d0 p1_ref d1 amp_hi d2 vcas g p1_g s vdd b vdd}
        bias p2      {d0 vbl d1 n3_ref g p1_g s vdd b vdd}
        bias pf_r    {a0 p1_ref a1 p1_fm b0 p1_fm b1 p1_g sub vss}
        bias pf_c    {t p1_g    b vdd}
        bias nf_r    {a0 rp a1 n1_fm b0 n1_fm b1 n1_g sub vss}
        bias nf_c    {t n1_g    b vss}
        bias vcas    {d vcas    g vcas    s vcas_s  b vss}
        bias vcas_r  {a0 vcas_s a1 vcas_m b0 vcas_m b1 vss sub vss}
        bias vcas_c  {t vcas    b vss}
        bias vbl     {d vbl     g vbl_g   s vss     b vss}
        bias vbl_r   {a0 vbl a1 vbl_g b0 vbl_g b1 vss sub vss}

        shaper c1    {t sh_x    b csa_out}
        shaper c2    {t sh_in   b out}
        shaper rpz   {a0 csa_out a1 rpz_m b0 rpz_m b1 sh_x sub vss}
        shaper r1    {a0 sh_x a1 sh_in b0 sh_x b1 r1_b sub vss}
        shaper r1x   {a0 sh_x a1 r1x_m b0 r1x_m b1 r1_a sub vss}
        shaper r2    {a0 out a1 sh_in b0 out b1 r2_b sub vss}
        shaper r2x   {a0 out a1 r2x_m b0 r2x_m b1 r2_a sub vss}
        shaper sw1a  {d r1_a    g trim0   s sh_in   b vss}
        shaper sw1b  {d r1_b    g trim1   s sh_in   b vss}
        shaper sw2a  {d r2_a    g trim0   s sh_in   b vss}
        shaper sw2b  {d r2_b    g trim1   s sh_in   b vss}
        shaper amp_in  {d amp_d g sh_in   s vss     b vss}
        shaper amp_cas {d amp_hi g vcas   s amp_d   b vss}
        shaper amp_cc  {t amp_hi b vss}

        follower fol {d vdd     g amp_hi  s out     b vss}
        follower c_out {t out   b vss}
    }
}
