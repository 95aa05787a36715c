// =============================================================================
// standby_cosim.sv    refresh controller and its sequencer for d_cosim
// =============================================================================
`timescale 1ns/1ps

module escram_standby_cosim (
    input  logic [15:0] q,
    output logic [31:0] rows,       // {wwl_en, rwl_b}
    output logic [18:0] columns     // {d_b, pre_b, sae, mark}
);

    // ---------------------------------------------------------------------
    // Schedule, ns
    // ---------------------------------------------------------------------
    localparam real HALF_NS      = 25.0;
    localparam real RESET_NS     = 100.0;
    localparam real BURST_NS     = 3400.0;   // 16 slots of 200 ns and margin
    localparam real LEAK_NS      = 2000.0;   // clock stopped
    localparam int  ACK_CYCLES   = 200;      // stop_ack must come within this
    localparam int  READY_CYCLES = 20;

    logic        clk = 1'b0, run = 1'b1;
    logic        rst_n = 1'b0, stop_req = 1'b0, req = 1'b0, we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] wdata = 16'd0;
    logic        stop_ack, ready, mark = 1'b0;
    logic [15:0] rdata, wwl_en, rwl_b, d_b;
    logic        pre_b, sae;
    int          waited;

    escram_ctrl controller (
        .clk, .rst_n, .stop_req, .stop_ack, .req, .we, .addr, .wdata, .ready, .rdata,
        .wwl_en, .rwl_b, .d_b, .pre_b, .sae, .q);

    assign rows    = {wwl_en, rwl_b};
    assign columns = {d_b, pre_b, sae, mark};

    // ---------------------------------------------------------------------
    // Clock, stopped low while run is low
    // ---------------------------------------------------------------------
    always begin
        #(HALF_NS) clk = run ? ~clk : 1'b0;
    end

    // ---------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------
    // mark toggles at each boundary that the deck measures: stop request,
    // clock stopped, restart, first request, then each ready of a user read.
    initial begin
        #(RESET_NS) rst_n = 1'b1;
        #(BURST_NS);
        @(negedge clk) stop_req = 1'b1;
        mark = ~mark;

        waited = 0;
        while (!stop_ack && waited < ACK_CYCLES) begin
            @(negedge clk) waited++;
        end
        if (!stop_ack) $display("standby_cosim: no stop_ack");
        @(negedge clk) run = 1'b0;
        mark = ~mark;

        #(LEAK_NS) run = 1'b1;
        stop_req = 1'b0;
        mark = ~mark;

        #(BURST_NS);
        @(negedge clk) mark = ~mark;
        for (int row = 0; row < 16; row++) begin
            addr = row[3:0];
            req  = 1'b1;
            waited = 0;
            while (!ready && waited < READY_CYCLES) begin
                @(negedge clk) waited++;
            end
            mark = ~mark;
            @(negedge clk) req = 1'b0;
            while (ready) @(negedge clk);
        end
    end

endmodule
