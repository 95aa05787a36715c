// =============================================================================
// escram_ctrl_power_tb.sv    activity of the routed logic at refresh rate
// =============================================================================
`timescale 1ns / 1ps

module escram_ctrl_power_tb;

    localparam real HALF_NS        = 25.0;
    localparam int  REFRESH_CYCLES = 5000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        por_n = 1'b0;
    logic [15:0] q = 16'ha5c3;

    logic        stop_ack, ready, pre_b, sae, osc_en, arm, vref_en;
    logic [15:0] rdata, wwl_en, rwl_b, d_b;

    // The sequencer sits idle with its oscillator stopped, as it does while
    // the controller owns the macro.
    escram_logic dut (
        .clk(clk), .rst_n(rst_n), .ctrl_on(1'b1), .stop_req(1'b0), .stop_ack(stop_ack), .req(1'b0),
        .we(1'b0), .addr(4'd0), .wdata(16'h0000), .ready(ready), .rdata(rdata),
        .por_n(por_n), .osc_clk(1'b0), .osc_en(osc_en), .arm(arm), .mon_req(1'b0), .vref_en(vref_en),
        .wwl_en(wwl_en), .rwl_b(rwl_b), .d_b(d_b), .pre_b(pre_b), .sae(sae), .q(q)
    );

    always #(HALF_NS) clk = ~clk;

    // Skip the burst after reset, then record exactly one refresh period,
    // which holds one timed refresh slot.
    initial begin
        int slots;

        repeat (2) @(negedge clk);
        por_n = 1'b1;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (16 * 4 + 16) @(posedge clk);

        $dumpfile("power.vcd");
        $dumpvars(0, dut);
        slots = 0;
        fork
            repeat (REFRESH_CYCLES) @(posedge clk);
            forever @(posedge pre_b) slots++;
        join_any
        disable fork;
        $display("refresh_slots_recorded = %0d", slots);
        $display("recorded_ns = %0.1f", REFRESH_CYCLES * 2 * HALF_NS);
        $finish;
    end

endmodule
