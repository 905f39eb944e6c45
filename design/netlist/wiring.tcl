# design/netlist/wiring.tcl: how the parts of design/sizes.json join into fuku_channel.
namespace eval fuku::wiring {
    # fuku_channel's ports
    variable ports {in out rp trim0 trim1 sample vdd vss}
    # inner nets the benches probe: ports of their block, so they keep their names at the top
    variable probed {csa_out hold}

    variable unwired {}

    # One line a part: block, part, then each port of the part's subcircuit and its net. The netlist
    # of step 3 (design/netlist/netlist.tcl) and the floorplan of step 5 read this one table (DR-1).
    # The circuit is described in the README (step 2, the circuit); the nets named here are its nodes:
    #   in        the CSA input: detector, Cf, r_b; the gate of csa_in
    #   csa_out   the CSA output (the follower's source), probed by the benches (DR-5)
    #   csa_hi    the cascode's drain, the CSA's high-impedance node
    #   sh_x      C1's far end, where R_pz and R1's branches meet
    #   sh_in     the shaper amplifier's input: R1, R2, C2 and every trim switch's source
    #   amp_hi    the shaper amplifier's high-impedance node
    #   out       the channel output: the output follower's source, the shaper output
    #   rp        the external R_P (Gola et al., section 4), into n1's diode
    #   n1_g      n1's filtered gate (nf_r, nf_c): the gate of every nfet mirror output
    #   vbl       the rebalance target, V_bl, from its V_GS multiplier
    #   sample    the rebalance window from the sequencer, high in a window; sample_b its inverse
    #   ea_out    the error amplifier's output, to the middle node through sw_a and sw_ap
    #   mid       the middle node: the error amplifier's in a window, the hold buffer's in the hold
    #   hold      the hold capacitor, the correction source's gate and the buffer's input
    #   buf_out   the hold buffer's output, to the middle node through sw_c
    # sw_b's n-well is its own, on mid: the hold node's one junction then has only the buffer's
    # offset across it.
    # A resarray "A and B in series" joins a1 to b0 on a net of its own.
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
        bias n2      {d0 load_ref d1 out g n1_g s vss b vss}
        bias n3      {d0 n3_ref d1 ea_tail d2 buf_tail g n3_ref s vss b vss}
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

        rebalance ea_pair  {da ea_dd db ea_out ga vbl gb csa_out s ea_s b vss}
        rebalance ea_load  {d0 ea_dd d1 ea_out g ea_dd s vdd b vdd}
        rebalance ea_gate  {d ea_s  g sample  s ea_tail b vss}
        rebalance sw_a     {d ea_out g sample s mid     b vss}
        rebalance sw_ap    {d ea_out g sample_b s mid   b vdd}
        rebalance sw_b     {d hold  g sample_b s mid    b mid}
        rebalance inv_n    {d sample_b g sample s vss  b vss}
        rebalance inv_p    {d sample_b g sample s vdd  b vdd}
        rebalance sw_c     {d buf_out g sample s mid    b vdd}
        rebalance hold     {t hold  b vss}
        rebalance buf_pair {da buf_dd db buf_out ga hold gb buf_out s buf_tail b vss}
        rebalance buf_load {d0 buf_dd d1 buf_out g buf_dd s vdd b vdd}
        rebalance corr     {d in    g hold    s corr_s  b vss}
        rebalance corr_rs  {a0 corr_s a1 corr_m b0 corr_m b1 vss sub vss}
    }
}
