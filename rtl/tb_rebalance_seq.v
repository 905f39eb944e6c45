// tb_rebalance_seq: the self-checking Icarus bench of rtl/rebalance_seq.v (`make rtl`).
// Rules under test: "fuku-tiles: architecture", section 3 (Sequencer), and the second review
// of the plan, case 3.
//
// The clock is 10 MHz: clk rises at 50 + 100 k ns, edge k. Every input moves between clock
// edges (at 20 or 30 ns past an edge), so no case hangs on the order of events in one time step.
// Each case starts from a reset. It records every edge of sample, at every time step, and
// compares them with the edges the rules give: same count, same order, same time. Each
// expected edge is one check. A monitor fails the run whenever sample and veto are high
// together at the end of any time step, not only at clock edges.
// The run prints each case's name and result, then the count of checks passed and failed.
// It exits non-zero on any failure.
`timescale 1ns / 1ps

module tb_rebalance_seq;

    localparam W  = 20;     // the sequencer's defaults
    localparam P  = 200;
    localparam T  = 100;    // ns a clock cycle
    localparam NE = 64;     // edges kept a case

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg en = 1'b1;
    reg veto = 1'b0;
    wire sample;

    rebalance_seq #(.W(W), .P(P)) dut (
        .clk(clk), .rst_n(rst_n), .en(en), .veto(veto), .sample(sample)
    );

    always #(T / 2) clk = ~clk;

    // the time of clock edge k
    function [63:0] edge_t;
        input integer k;
        edge_t = 50 + T * k;
    endfunction

    integer passed = 0;
    integer failed = 0;
    integer case_failed = 0;
    integer monitor_hits = 0;

    task check;
        input ok;
        input [8*64-1:0] what;
        begin
            if (ok) begin
                passed = passed + 1;
            end else begin
                failed = failed + 1;
                case_failed = case_failed + 1;
                $display("  FAIL: %0s", what);
            end
        end
    endtask

    // ---- the monitor: sample and veto high together at the end of any time step
    always @(sample or veto) begin
        #0;
        if (sample === 1'b1 && veto === 1'b1) begin
            monitor_hits = monitor_hits + 1;
            $display("  FAIL at %0d ns: monitor: sample and veto high together", $time);
        end
    end

    // ---- every edge of sample, with its time
    reg [63:0] got_t [0:NE-1];
    reg        got_v [0:NE-1];
    integer    ngot = 0;
    reg        recording = 1'b0;

    always @(sample) begin
        if (recording) begin
            if (ngot < NE) begin
                got_t[ngot] = $time;
                got_v[ngot] = sample;
            end
            ngot = ngot + 1;
        end
    end

    // ---- the edges a case expects
    reg [63:0] exp_t [0:NE-1];
    reg        exp_v [0:NE-1];
    integer    nexp = 0;

    task expect_edge;
        input [63:0] t;
        input v;
        begin
            exp_t[nexp] = t;
            exp_v[nexp] = v;
            nexp = nexp + 1;
        end
    endtask

    // a window: sample rises at clock edge k and falls W cycles later
    task expect_window;
        input integer k;
        begin
            expect_edge(edge_t(k), 1'b1);
            expect_edge(edge_t(k + W), 1'b0);
        end
    endtask

    // ---- a case: reset, then the stimulus; its edges are compared at its end
    reg [8*32-1:0] case_name;
    integer s;   // the clock edge of the case's first window

    task begin_case;
        input [8*32-1:0] name;
        begin
            case_name = name;
            case_failed = 0;
            nexp = 0;
            ngot = 0;
            // reset: rst_n low for two cycles, released 30 ns past an edge
            rst_n = 1'b0;
            en = 1'b1;
            veto = 1'b0;
            #(2 * T);
            recording = 1'b1;
            // the case's first window opens at edge s, the first edge after rst_n rises
            s = ($time - 50) / T + 2;
            release_reset(s);
        end
    endtask

    // rst_n rises 30 ns after the edge k - 1; the first window opens at edge k
    task release_reset;
        input integer k;
        begin
            #(edge_t(k - 1) + 30 - $time);
            rst_n = 1'b1;
        end
    endtask

    task wait_until;
        input [63:0] t;
        begin
            #(t - $time);
        end
    endtask

    // veto high from t_rise to t_fall
    task veto_pulse;
        input [63:0] t_rise;
        input [63:0] t_fall;
        begin
            wait_until(t_rise);
            veto = 1'b1;
            wait_until(t_fall);
            veto = 1'b0;
        end
    endtask

    task end_case;
        input [63:0] t_end;
        integer i, n;
        reg [8*64-1:0] msg;
        begin
            wait_until(t_end);
            recording = 1'b0;
            check(ngot == nexp, "edge count");
            if (ngot != nexp)
                $display("  %0d edges of sample, %0d expected", ngot, nexp);
            n = (ngot < nexp) ? ngot : nexp;
            if (n > NE)
                n = NE;
            for (i = 0; i < n; i = i + 1) begin
                $sformat(msg, "edge %0d: %0s at %0d ns", i, exp_v[i] ? "rise" : "fall", exp_t[i]);
                check(got_t[i] == exp_t[i] && got_v[i] == exp_v[i], msg);
                if (got_t[i] != exp_t[i] || got_v[i] != exp_v[i])
                    $display("  got %0s at %0d ns", got_v[i] ? "rise" : "fall", got_t[i]);
            end
            for (i = n; i < nexp && i < NE; i = i + 1)
                $display("  missing: %0s at %0d ns", exp_v[i] ? "rise" : "fall", exp_t[i]);
            for (i = n; i < ngot && i < NE; i = i + 1)
                $display("  extra: %0s at %0d ns", got_v[i] ? "rise" : "fall", got_t[i]);
            $display("case %0s: %0s (%0d checks)", case_name, (case_failed == 0) ? "PASS" : "FAIL",
                     nexp + 1);
        end
    endtask

    initial begin
        $display("tb_rebalance_seq: W = %0d cycles, P = %0d cycles, clock %0d ns", W, P, T);

        // 1. Windows of exactly W cycles every P, after reset; the first at the first edge.
        begin_case("windows_after_reset");
        expect_window(s);
        expect_window(s + P);
        expect_window(s + 2 * P);
        end_case(edge_t(s + 3 * P) - 30);

        // 2. Veto rises inside an open window, 5 cycles (0.5 us) and 20 ns after it opens:
        //    sample falls in the same time step and stays low for the 30 cycles of veto.
        //    Veto falls 20 ns past edge s + 35: a full window from edge s + 36, the first
        //    edge with veto low; the next P cycles after that.
        begin_case("veto_in_window");
        expect_edge(edge_t(s), 1'b1);
        expect_edge(edge_t(s + 5) + 20, 1'b0);
        expect_window(s + 36);
        expect_window(s + 36 + P);
        veto_pulse(edge_t(s + 5) + 20, edge_t(s + 35) + 20);
        end_case(edge_t(s + 36 + 2 * P) - 30);

        // 3. A veto of 40 ns between two clock edges inside a window: sample falls with it,
        //    and stays low until the next edge, where a full window starts.
        begin_case("veto_between_edges");
        expect_edge(edge_t(s), 1'b1);
        expect_edge(edge_t(s + 5) + 20, 1'b0);
        expect_window(s + 6);
        veto_pulse(edge_t(s + 5) + 20, edge_t(s + 5) + 60);
        end_case(edge_t(s + 6 + P) - 30);

        // 4. Veto high across a window's start, shorter than P: from 10 cycles before the
        //    window is due to 15 cycles after. One full window at edge s + P + 16, the
        //    next P cycles later.
        begin_case("veto_across_start_short");
        expect_window(s);
        expect_window(s + P + 16);
        expect_window(s + 2 * P + 16);
        veto_pulse(edge_t(s + P - 10) + 20, edge_t(s + P + 15) + 20);
        end_case(edge_t(s + 3 * P + 16) - 30);

        // 5. Veto high across three windows' starts, 2.6 P long: one full window at its fall,
        //    and only one; the next P cycles later.
        begin_case("veto_across_start_long");
        expect_window(s);
        expect_window(s + 3 * P + 51);
        expect_window(s + 4 * P + 51);
        veto_pulse(edge_t(s + P - 10) + 20, edge_t(s + 3 * P + 50) + 20);
        end_case(edge_t(s + 5 * P + 51) - 30);

        // 6. en low 20 ns past edge s + 5 inside a window: sample falls at edge s + 6 (en is
        //    synchronous). en high again after edge s + 50: the period count ran on, so the
        //    next window is at edge s + P.
        begin_case("en_low_in_window");
        expect_edge(edge_t(s), 1'b1);
        expect_edge(edge_t(s + 6), 1'b0);
        expect_window(s + P);
        wait_until(edge_t(s + 5) + 20);
        en = 1'b0;
        wait_until(edge_t(s + 50) + 20);
        en = 1'b1;
        end_case(edge_t(s + 2 * P) - 30);

        // 7. en low across a window's start: that window is skipped, not pending; the next
        //    is at edge s + 2 P.
        begin_case("en_low_across_start");
        expect_window(s);
        expect_window(s + 2 * P);
        wait_until(edge_t(s + P - 10) + 20);
        en = 1'b0;
        wait_until(edge_t(s + P + 10) + 20);
        en = 1'b1;
        end_case(edge_t(s + 3 * P) - 30);

        // 8. en low clears the pending window: veto cuts a window; en goes low and high
        //    while veto is high; at veto's fall no window starts. The next is at edge s + P.
        begin_case("en_low_clears_pending");
        expect_edge(edge_t(s), 1'b1);
        expect_edge(edge_t(s + 5) + 20, 1'b0);
        expect_window(s + P);
        wait_until(edge_t(s + 5) + 20);
        veto = 1'b1;
        wait_until(edge_t(s + 10) + 20);
        en = 1'b0;
        wait_until(edge_t(s + 20) + 20);
        en = 1'b1;
        wait_until(edge_t(s + 30) + 20);
        veto = 1'b0;
        end_case(edge_t(s + 2 * P) - 30);

        // 9. rst_n low 20 ns past edge s + 5 inside a window: sample falls at once. rst_n
        //    high after edge s + 10: a full window at edge s + 11, the next P cycles later.
        begin_case("rst_low_in_window");
        expect_edge(edge_t(s), 1'b1);
        expect_edge(edge_t(s + 5) + 20, 1'b0);
        expect_window(s + 11);
        expect_window(s + 11 + P);
        wait_until(edge_t(s + 5) + 20);
        rst_n = 1'b0;
        wait_until(edge_t(s + 10) + 30);
        rst_n = 1'b1;
        end_case(edge_t(s + 11 + 2 * P) - 30);

        // The monitor, over every case: one check.
        case_name = "monitor_sample_and_veto";
        case_failed = 0;
        check(monitor_hits == 0, "sample and veto never high together");
        $display("case %0s: %0s (1 check, %0d time steps with both high)", case_name,
                 (monitor_hits == 0) ? "PASS" : "FAIL", monitor_hits);

        $display("tb_rebalance_seq: %0d checks passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tb_rebalance_seq: FAIL");
        $finish;
    end

endmodule
