* benches/sequencer.inc: the rebalance sequencer inside a deck, through d_cosim.
* the deck defines rst_n, en and veto (0 to vdd) and takes the window on d_seq

* A digital 10 MHz clock, first rise at 50 ns. An analog pulse clock put about 270 time points a
* microsecond into the channel's transient (300 us ran past signoff's 30 minutes); this one puts
* in none, and its windows come within 3 ns of Icarus's (make cosim).
vseq_cntl seq_cntl 0 0
aseq_clk seq_cntl d_clk seq_osc
.model seq_osc d_osc(cntl_array=[-1 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-10 fall_delay=1e-10)
aseq_adc [rst_n veto en] [d_rst_n d_veto d_en] seq_adc
.model seq_adc adc_bridge (in_low={vdd/2} in_high={vdd/2})
* the model under $ROOT, so a copy of the project simulates its own (DR-16); its d_cosim line
* from make rtl, in the order of the model's inputs that Verilator sets
.include $ROOT/build/rtl/rebalance_seq_ports.inc
.model seq_model d_cosim (simulation="$ROOT/build/rtl/rebalance_seq.so")
rseq_rst rst_n 0 1meg
rseq_en en 0 1meg
rseq_veto veto 0 1meg
