// tb_seq_replay: rtl/rebalance_seq.v in Icarus on the stimulus of the d_cosim check
// (`make cosim`). It reads the file named by +stim= (benches/seq_cosim.stim): one line a change,
// time in ns, then rst_n en veto; lines starting with # are comments. The clock is 10 MHz,
// rising at 50 + 100 k ns, as the deck's. It runs to +end_ns=, the deck's tran stop time.
// It prints, as benches/seq_cosim.sp does, rise_K or fall_K = each edge of sample in ns, K from
// 1, then edges = their count. A line it cannot read stops the run with an error.
`timescale 1ns / 1ps

module tb_seq_replay;

    localparam T = 100;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg en = 1'b0;
    reg veto = 1'b0;
    wire sample;

    rebalance_seq dut (.clk(clk), .rst_n(rst_n), .en(en), .veto(veto), .sample(sample));

    initial begin
        #(T / 2);
        forever begin
            clk = 1'b1;
            #(T / 2);
            clk = 1'b0;
            #(T / 2);
        end
    end

    integer nedge = 0;
    always @(sample) begin
        if ($time > 0 || sample === 1'b1) begin
            nedge = nedge + 1;
            if (sample === 1'b1)
                $display("rise_%0d = %0d", nedge, $time);
            else if (sample === 1'b0)
                $display("fall_%0d = %0d", nedge, $time);
            else
                $fatal(1, "tb_seq_replay: sample is %b at %0d ns", sample, $time);
        end
    end

    reg [8*256-1:0] stim;
    reg [8*200-1:0] line;
    integer fd, got, t, r, e, v, end_ns, nline;

    initial begin : reader
        if (!$value$plusargs("stim=%s", stim))
            $fatal(1, "tb_seq_replay: no +stim=FILE");
        if (!$value$plusargs("end_ns=%d", end_ns))
            $fatal(1, "tb_seq_replay: no +end_ns=N");
        fd = $fopen(stim, "r");
        if (fd == 0)
            $fatal(1, "tb_seq_replay: cannot open %0s", stim);
        nline = 0;
        while (!$feof(fd)) begin
            line = 0;
            got = $fgets(line, fd);
            nline = nline + 1;
            if (got > 0 && line[8*got-1 -: 8] != "#" && line[8*got-1 -: 8] != "\n") begin
                if ($sscanf(line, "%d %d %d %d", t, r, e, v) != 4)
                    $fatal(1, "tb_seq_replay: %0s, line %0d: not 'ns rst_n en veto'", stim, nline);
                if (t < $time)
                    $fatal(1, "tb_seq_replay: %0s, line %0d: time goes back", stim, nline);
                if (t >= end_ns)
                    disable reader;
                #(t - $time);
                rst_n = r;
                en = e;
                veto = v;
            end
        end
        $fatal(1, "tb_seq_replay: %0s ends before %0d ns", stim, end_ns);
    end

    initial begin
        wait (end_ns > 0);
        #(end_ns - $time);
        $display("edges = %0d", nedge);
        $finish;
    end

endmodule
