// =============================================================================
// reset_cosim.sv    refresh controller reset in the middle of a write-back
// =============================================================================
`timescale 1ns/1ps

module escram_reset_cosim (
    input  logic [15:0] q,          // q[0] from the column; the others tied low
    output logic [31:0] rows,       // {wwl_en, rwl_b}
    output logic [3:0]  columns     // {d_b[0], pre_b, sae, mark}
);

    localparam real HALF_NS  = 25.0;    // 20 MHz
    localparam real RESET_NS = 100.0;   // first reset, and the one in the write-back
    localparam real INTO_NS  = 12.5;    // halfway through wwl_en's half cycle

    logic        clk = 1'b0, rst_n = 1'b0, mark = 1'b0;
    logic        stop_ack, ready, give, take;
    logic [15:0] rdata, wwl_en, rwl_b, d_b;
    logic        pre_b, sae;

    escram_ctrl controller (
        .clk, .rst_n, .stop_req(1'b0), .stop_ack, .req(1'b0), .we(1'b0), .addr(4'd0), .wdata(16'd0),
        .ready, .rdata, .wwl_en, .rwl_b, .d_b, .pre_b, .sae, .q,
        .give, .take, .took(give), .given(take));      // no sequencer: each request answers itself

    assign rows    = {wwl_en, rwl_b};
    assign columns = {d_b[0], pre_b, sae, mark};

    always #(HALF_NS) clk = ~clk;

    // Out of reset the burst reads row 0 and writes it back. Reset falls
    // halfway through that write-back, while wwl is high, and the burst after
    // the release reads row 0 again. mark toggles at the reset and the release.
    initial begin
        #(RESET_NS) rst_n = 1'b1;
        @(posedge wwl_en[0]);                   // write-back of row 0
        #(INTO_NS) rst_n = 1'b0;
        mark = ~mark;                           // reset
        #(RESET_NS) rst_n = 1'b1;
        mark = ~mark;                           // release
    end

endmodule
