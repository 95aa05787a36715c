// =============================================================================
// cosim_sequencers_tb.sv    the d_cosim sequencers on their own, q held
// =============================================================================
`timescale 1ns/1ps

// Times in ns of each toggle of mark and each fall of sae from 1 to 0; sae
// leaves x for 0 at the first clock edge, which is not a fall
module cosim_watch #(parameter string BENCH = "") (input logic mark, input logic sae);
    logic last_sae = 1'b0;

    always @(mark) $display("%s mark %.3f", BENCH, $realtime);

    always @(sae) begin
        if (last_sae === 1'b1 && sae === 1'b0) $display("%s sae_fall %.3f", BENCH, $realtime);
        last_sae = sae;
    end
endmodule

module cosim_sequencers_tb;
    logic [15:0] q_standby = 16'haaaa, q_reset = 16'h0001;
    wire  [31:0] standby_rows, stop_cycle_rows, reset_rows;
    wire  [18:0] standby_columns, stop_cycle_columns;
    wire  [3:0]  reset_columns;

    escram_standby_cosim                   standby    (.q(q_standby), .rows(standby_rows), .columns(standby_columns));
    escram_standby_cosim #(.STOP_CYCLE(1)) stop_cycle (.q(q_standby), .rows(stop_cycle_rows), .columns(stop_cycle_columns));
    escram_reset_cosim                     reset      (.q(q_reset), .rows(reset_rows), .columns(reset_columns));

    cosim_watch #(.BENCH("standby"))    standby_watch    (.mark(standby_columns[0]), .sae(standby_columns[1]));
    cosim_watch #(.BENCH("stop_cycle")) stop_cycle_watch (.mark(stop_cycle_columns[0]), .sae(stop_cycle_columns[1]));
    cosim_watch #(.BENCH("reset"))      reset_watch      (.mark(reset_columns[0]), .sae(reset_columns[1]));

    initial #25000 $finish;
endmodule
