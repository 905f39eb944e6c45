seq_cosim: rtl/rebalance_seq.v inside ngspice through d_cosim (Verilator)
* The sequencer of "fuku-tiles: architecture", section 3, compiled by `ngspice vlnggen` into
* build/rtl/rebalance_seq.so (`make rtl`), in the same block the benches include
* (benches/sequencer.inc): its 10 MHz digital clock, an adc bridge for rst_n, veto and en, and the
* model named under $ROOT. rst_n, en and veto come from benches/seq_cosim.stim, the same file that
* rtl/tb_seq_replay.v reads in Icarus. Sample leaves through a dac bridge at vdd.
* The deck prints each edge of sample, where it crosses vdd / 2: rise_K or fall_K = its time
* in ns, K from 1, and edges = their count. analysis/edges.py compares them with Icarus (`make cosim`).
* $ROOT is the project's root, as in the decks signoff runs (`signoff help spec`); `make cosim`
* writes it in, here and in its copy of the include.
*
* The port order of a Verilated model is Verilator's, not the Verilog's, so the d_cosim line comes
* from `make rtl` (build/rtl/rebalance_seq_ports.inc, from inputs.h).
*
* With the digital clock each edge of sample comes 1.5 ns after Icarus's, 2.5 to 3.0 ns where veto
* cuts a window (a scratch run of this deck). With the analog pulse clock it had before (make cosim
* at 4010b55) the edges came 3.2 and 2.7 ns after: 1.0 ns of adc bridge on the clock, 1.0 ns of
* d_cosim's delay and 0.5 ns of the dac bridge's ramp to vdd / 2, in scratch probes.
* The architecture (section 3) records Verilator one clock late on a 2-bit counter. Not seen here:
* a 2-bit counter with an asynchronous reset, in a scratch run, counted at the first clock edge
* after reset. d_cosim lists a vector port's bits msb first; read as [q0 q1], bit 1 rises one
* clock after bit 0 should, which would read as one clock late. The earlier deck was not kept, so
* that cause is not confirmed.

.param vdd = 1.2

vdd vdd 0 {vdd}
astim %vd([rst_n 0 en 0 veto 0]) stim
.model stim filesource (file="$ROOT/benches/seq_cosim.stim" amploffset=[0 0 0]
+ amplscale=[{vdd} {vdd} {vdd}] timescale=1e-9 timerelative=false amplstep=true)
.include $ROOT/benches/sequencer.inc
adac [d_seq] [sample] dac_vdd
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
