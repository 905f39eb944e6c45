// rebalance_seq: the sequencer of fuku_channel's gated baseline rebalance.
// Rules: "fuku-tiles: architecture", section 3 (Sequencer), and the second review of the plan,
// case 3. Synthesisable Verilog-2005.
//
// A window of W clock cycles every P cycles: sample is high for the window.
// - veto is asynchronous. Veto high forces sample low at once, also inside an open window:
//   sample is the window state gated by not-veto, so no time step has both high.
// - A window cut by veto, or due while veto is high, is pending. At the first clock edge with
//   veto low a full window of W cycles starts. A cut window never resumes its remainder.
//   A veto that rises and falls between two clock edges also cuts the window: an
//   asynchronous-set flop (veto_seen) holds it, and sample low, until the next edge.
// - At most one window is pending. A veto longer than P gives one window at its fall.
// - The period count restarts when a window starts. The first window starts at the first
//   clock edge after rst_n rises.
// - en is synchronous. en low at a clock edge ends an open window, clears the pending window,
//   and skips the windows due while it is low. The period count runs on, so windows come back
//   on the same schedule when en rises.
// - rst_n low (asynchronous) clears the window, the pending window and both counts. veto_seen
//   has no reset; it cannot raise sample (see below).
//
// Clock: 10 MHz (100 ns), chosen here for the channel. Britton et al., section III, rebalance
// for 10 to 50 us every 40 ms; time-scaled, W = 20 and P = 200 give 2.0 us every 20.0 us, so a
// bench of 100 us holds five windows. At 100 ns a cycle the window is set in 5 % steps, veto's
// 0.5 us is 5 cycles, and a real window (10 to 50 us, 100 to 500 cycles) and a real period
// (40 ms, 400000 cycles) fit in counters of 9 and 19 bits. A slower clock (1 MHz) would leave a
// 2-cycle window. A faster one adds clock events to every deck that runs the sequencer, for
// nothing: veto acts at once, not at the clock.
`timescale 1ns / 1ps

module rebalance_seq #(
    parameter W = 20,   // window, clock cycles
    parameter P = 200   // period, clock cycles; P > W
) (
    input  wire clk,
    input  wire rst_n,
    input  wire en,
    input  wire veto,
    output wire sample
);

    localparam WB = (W < 2) ? 1 : $clog2(W);
    localparam PB = (P < 2) ? 1 : $clog2(P);

    // A bad parameter stops the build: the instance below names a module that does not exist.
    generate
        if (W < 1 || P <= W) begin : bad_parameters
            rebalance_seq_needs_W_at_least_1_and_P_greater_than_W stop ();
        end
    endgenerate

    reg          open;       // the window state
    reg          pending;    // a window cut or skipped by veto
    reg [WB-1:0] wcnt;       // cycles of the open window, 0 to W-1
    reg [PB-1:0] pcnt;       // cycles until the next window is due; 0: due
    reg          veto_seen;  // veto was high since the last clock edge, or is high now

    // veto_seen keeps sample low after a veto until the clock edge that restarts the window
    assign sample = open & ~veto & ~veto_seen;

    // veto_seen: set at once by veto's rise, cleared at a clock edge with veto low. It needs
    // no reset: while rst_n is low sample is low, and the first edge with veto low clears it.
    // veto is asynchronous here and sampled at clock edges below, by design: its fall counts
    // at the first clock edge with veto low. It should not change at clk's rising edge.
    /* verilator lint_off SYNCASYNCNET */
    always @(posedge clk or posedge veto) begin
        if (veto)
            veto_seen <= 1'b1;
        else
            veto_seen <= 1'b0;
    end
    /* verilator lint_on SYNCASYNCNET */

    wire due   = (pcnt == {PB{1'b0}});
    wire cut   = open & veto_seen;           // veto came inside the open window
    wire start = ~veto & (pending | due | cut);
    wire last  = (wcnt == W - 1);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            open    <= 1'b0;
            pending <= 1'b0;
            wcnt    <= {WB{1'b0}};
            pcnt    <= {PB{1'b0}};
        end else if (!en) begin
            open    <= 1'b0;
            pending <= 1'b0;
            wcnt    <= {WB{1'b0}};
            pcnt    <= due ? P - 1 : pcnt - 1'b1;
        end else if (start) begin
            open    <= 1'b1;
            pending <= 1'b0;
            wcnt    <= {WB{1'b0}};
            pcnt    <= P - 1;
        end else if (veto) begin
            // cut, or due while veto is high: one window waits for veto's fall
            if (open | due)
                pending <= 1'b1;
            open    <= 1'b0;
            wcnt    <= {WB{1'b0}};
            if (!due)
                pcnt <= pcnt - 1'b1;
        end else begin
            if (open) begin
                if (last) begin
                    open <= 1'b0;
                    wcnt <= {WB{1'b0}};
                end else begin
                    wcnt <= wcnt + 1'b1;
                end
            end
            if (!due)
                pcnt <= pcnt - 1'b1;
        end
    end

endmodule
