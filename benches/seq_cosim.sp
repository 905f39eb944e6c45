seq_cosim: rtl/rebalance_seq.v inside ngspice through d_cosim (Verilator)
* The sequencer of "fuku-tiles: architecture", section 3, compiled by `ngspice vlnggen` into
* build/rtl/rebalance_seq.so (`make rtl`). rst_n, en and veto come from benches/seq_cosim.stim,
* the same file that rtl/tb_seq_replay.v reads in Icarus; the clock is 10 MHz in both.
* Inputs and output pass adc and dac bridges at the channel's supply, vdd, threshold vdd / 2.
* The deck prints each edge of sample, where it crosses vdd / 2: rise_K or fall_K = its time
* in ns, K from 1, and edges = their count. analysis/edges.py compares them with Icarus (`make cosim`).
* $ROOT is the project's root, as in the decks signoff runs (`signoff help spec`); `make cosim`
* writes it in.
*
* The port order of a Verilated model is Verilator's, not the Verilog's: inputs.h of the build
* lists clk rst_n veto en. `make rtl` fails if that order changes.
*
* Measured here (make cosim at 4010b55, 1.2 V, 20 edges): each edge of sample comes 3.2 ns after Icarus's where a
* clock edge moves it, and 2.7 ns after where veto or rst_n does; the tolerance is 10 ns, a tenth
* of the clock. Scratch probes (not in the project), each with one delay set to 1 ps or to 100 ns,
* gave 1.0 ns for the adc bridge, 1.0 ns for d_cosim's delay and 0.5 ns for the dac bridge's
* ramp to vdd / 2; the clock's own ramp to vdd / 2 is 0.5 ns. 0.2 ns is left unexplained.
* The architecture (section 3) records Verilator one clock late on a 2-bit counter. Not seen here:
* a 2-bit counter with an asynchronous reset, in a scratch run, counted at the first clock edge
* after reset. d_cosim lists a vector port's bits msb first; read as [q0 q1], bit 1 rises one
* clock after bit 0 should, which would read as one clock late. The earlier deck was not kept, so
* that cause is not confirmed.

.param vdd = 1.2

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
astim %vd([rst_n 0 en 0 veto 0]) stim
.model stim filesource (file="$ROOT/benches/seq_cosim.stim" amploffset=[0 0 0]
+ amplscale=[{vdd} {vdd} {vdd}] timescale=1e-9 timerelative=false amplstep=true)
rrst rst_n 0 1meg
ren en 0 1meg
rveto veto 0 1meg

aadc [clk rst_n veto en] [d_clk d_rst_n d_veto d_en] adc_vdd
.model adc_vdd adc_bridge (in_low={vdd/2} in_high={vdd/2})
aseq [d_clk d_rst_n d_veto d_en] [d_sample] seq
.model seq d_cosim (simulation="$ROOT/build/rtl/rebalance_seq.so")
adac [d_sample] [sample] dac_vdd
.model dac_vdd dac_bridge (out_low=0 out_high={vdd})
cload sample 0 10f

.control
set numdgt = 10
tran 1n 175000n
let thr = v(vdd)[0] / 2
let hi = v(sample) gt thr
let np = length(hi)
let dh = hi[1,np-1] - hi[0,np-2]
let n = mean(abs(dh)) * length(dh)
echo "edges = $&n"
let k = 1
while k <= n
  meas tran tk when v(sample)=$&thr cross=$&k
  let ta = tk + 2e-9
  meas tran vk find v(sample) at=$&ta
  if vk gt thr
    let rise_$&k = tk * 1e9
    print rise_$&k
  else
    let fall_$&k = tk * 1e9
    print fall_$&k
  end
  let k = k + 1
end
.endc
.end
