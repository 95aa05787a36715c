// =============================================================================
// tb_model_hold.sv    8 ms hold of the macro model
// =============================================================================
`timescale 1ns/1ps

module tb_model_hold;

    localparam real         PERIOD_NS = 50.0;
    localparam real         HALF_NS   = 25.0;
    localparam real         START_NS  = 20.0;
    localparam real         IDLE_NS   = 20.0;
    localparam real         HOLD_NS   = 8.0e6;
    localparam logic [15:0] PATTERN   = 16'h5555;   // column 0 holds a 1 in row 0, a 0 in row 1

    logic [15:0] wwl_en = '0;
    logic [15:0] rwl_b  = '1;
    logic [15:0] d_b    = '1;
    logic        pre_b  = 1'b0;
    logic        sae    = 1'b0;
    wire  [15:0] q;

    escram_model dut (.wwl_en, .rwl_b, .d_b, .pre_b, .sae, .q);

    // -------------------------------------------------------------------------
    // Controller row operations, two clock cycles each
    // -------------------------------------------------------------------------
    task automatic write_row(int row, logic [15:0] bits);
        d_b = ~bits;
        #(HALF_NS)  wwl_en[row] = 1'b1;
        #(HALF_NS)  wwl_en[row] = 1'b0;
        #(HALF_NS)  d_b = '1;
        #(HALF_NS);
    endtask

    task automatic read_row(int row, output logic [15:0] bits);
        pre_b = 1'b1;
        #(HALF_NS)  rwl_b[row] = 1'b0;
        #(HALF_NS)  sae = 1'b1;
        #(HALF_NS)  rwl_b[row] = 1'b1;
                    sae = 1'b0;
        #2.0        pre_b = 1'b0;
        #(HALF_NS - 3.0);
        bits = q;
        #1.0;
    endtask

    // -------------------------------------------------------------------------
    // Write, stop, hold, read
    // -------------------------------------------------------------------------
    real         held_from, held_to;
    logic [15:0] bits, wrong;
    int          errors;

    initial begin
        #(START_NS);
        write_row(0, PATTERN);
        write_row(1, ~PATTERN);
        #(IDLE_NS);

        held_from = dut.node(0, 0);
        #(HOLD_NS);
        held_to = dut.node(0, 0);

        #(IDLE_NS);
        errors = 0;
        read_row(0, bits);
        wrong = bits ^ PATTERN;
        for (int c = 0; c < 16; c++) errors += wrong[c];
        read_row(1, bits);
        wrong = bits ^ ~PATTERN;
        for (int c = 0; c < 16; c++) errors += wrong[c];

        $display("sn_written_mv = %.6f", held_from * 1e3);
        $display("sn_held_mv = %.6f", held_to * 1e3);
        $display("droop_mv = %.6f", (held_from - held_to) * 1e3);
        $display("read_errors = %0d", errors);
        $finish;
    end

endmodule
