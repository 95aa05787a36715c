// =============================================================================
// model_park_tb.sv    storage-node leak at each wbl level of the model
// =============================================================================
`timescale 1ns/1ps

module model_park_tb;

    logic [15:0] wwl_en = '0;
    logic [15:0] rwl_b  = '1;
    logic [15:0] d_b    = '1;
    logic        pre_b  = 1'b0;
    logic        sae    = 1'b0;
    wire  [15:0] q;

    escram_model dut (.wwl_en, .rwl_b, .d_b, .pre_b, .sae, .q);

    // d_b during the two halves of the hold, 1 for wbl low and 0 for wbl high
    logic first, second;
    real  written;

    initial begin
        if (!$value$plusargs("first=%b", first) || !$value$plusargs("second=%b", second))
            $fatal(1, "model_park_tb: give +first=B +second=B");
        #20 d_b = '0;
        #25 wwl_en[0] = 1'b1;
        #25 wwl_en[0] = 1'b0;
        #25 d_b = {16{first}};
        #25 written = dut.node(0, 0);
        #4.0e6 d_b = {16{second}};
        #4.0e6 $display("droop_mv = %.6f", (written - dut.node(0, 0)) * 1e3);
        $finish;
    end

endmodule
