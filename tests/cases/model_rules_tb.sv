// =============================================================================
// model_rules_tb.sv    read and write rules of the macro model
// =============================================================================
`timescale 1ns/1ps

module model_rules_tb;

    logic [15:0] wwl_en = '0;
    logic [15:0] rwl_b  = '1;
    logic [15:0] d_b    = '1;
    logic        pre_b  = 1'b0;
    logic        sae    = 1'b0;
    wire  [15:0] q;

    escram_model dut (.wwl_en, .rwl_b, .d_b, .pre_b, .sae, .q);

    task automatic write_row(int row, logic [15:0] bits, real d_b_back_ns);
        d_b = ~bits;
        #25 wwl_en[row] = 1'b1;
        #25 wwl_en[row] = 1'b0;
        #(d_b_back_ns) d_b = '1;
        #(50 - d_b_back_ns);
    endtask

    // pre_b up, rwl sense_ns later, sae rwl_to_sae_ns after rwl; precharge again after
    task automatic read_row(int row, real rwl_ns, real rwl_to_sae_ns, output logic [15:0] bits);
        pre_b = 1'b1;
        #(rwl_ns)        rwl_b[row] = 1'b0;
        #(rwl_to_sae_ns) sae = 1'b1;
        #2               rwl_b[row] = 1'b1;
                         sae = 1'b0;
        #2               pre_b = 1'b0;
        #30              bits = q;
    endtask

    logic [15:0] bits;

    initial begin
        #20;
        write_row(0, 16'h00ff, 25);
        write_row(1, 16'h0f0f, 25);
        write_row(2, 16'h3333, 1);            // d_b back 1 ns after wwl_en falls, inside the 3 ns wwl fall

        read_row(0, 2, 3.5, bits);  $display("fast_row0 = %0d", bits);
        read_row(1, 25, 25, bits);  $display("controller_row1 = %0d", bits);
        read_row(0, 2, 1.0, bits);  $display("early_sae_row0 = %0d", bits);
        read_row(2, 2, 3.5, bits);  $display("late_d_b_row2 = %0d", bits);

        // pre_b held high from one read to the next carries the first row's 1s
        pre_b = 1'b1;
        #2 rwl_b[0] = 1'b0;  #3.5 sae = 1'b1;  #2 rwl_b[0] = 1'b1;  sae = 1'b0;
        #5 rwl_b[1] = 1'b0;  #3.5 sae = 1'b1;  #2 rwl_b[1] = 1'b1;  sae = 1'b0;
        #2 pre_b = 1'b0;  #30 $display("unprecharged_row1 = %0d", q);

        // an rbl floating past t_float reads 1 even for a row of 0s
        pre_b = 1'b1;
        #60000 rwl_b[3] = 1'b0;  #3.5 sae = 1'b1;  #2 rwl_b[3] = 1'b1;  sae = 1'b0;
        #2 pre_b = 1'b0;  #30 $display("floated_row3 = %0d", q);

        #30 read_row(3, 2, 3.5, bits);  $display("fresh_row3 = %0d", bits);
        $finish;
    end

endmodule
