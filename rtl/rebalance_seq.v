// The sequencer raises sample for a window of W clock cycles every P cycles, and the rebalance
// loop of fuku_channel is closed while sample is high. A veto forces sample low at once, and a
// window that it cuts or delays runs in full from the first clock edge with veto low. Taking en
// low ends the window and skips the ones due, but the period count runs on, so the windows keep
// their schedule when en rises.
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

    // veto gates the window state directly, so that no time step has sample and veto both high.
    // veto_seen keeps sample low after a veto until the clock edge that restarts the window.
    assign sample = open & ~veto & ~veto_seen;

    // veto_seen: set at once by veto's rise, cleared at a clock edge with veto low, so that a
    // veto that rises and falls between two edges still cuts the window. It needs no reset:
    // while rst_n is low sample is low, and the first edge with veto low clears it.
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
            // pcnt at 0: the first window is due at the first edge after rst_n rises
            open    <= 1'b0;
            pending <= 1'b0;
            wcnt    <= {WB{1'b0}};
            pcnt    <= {PB{1'b0}};
        end else if (!en) begin
            // the period count runs on while en is low
            open    <= 1'b0;
            pending <= 1'b0;
            wcnt    <= {WB{1'b0}};
            pcnt    <= due ? P - 1 : pcnt - 1'b1;
        end else if (start) begin
            // a full window, also after a cut; the period count restarts
            open    <= 1'b1;
            pending <= 1'b0;
            wcnt    <= {WB{1'b0}};
            pcnt    <= P - 1;
        end else if (veto) begin
            // cut, or due while veto is high: one window waits for veto's fall, also after a
            // veto longer than P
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
