// =============================================================================
// cosim_sequencers_tb.sv    the d_cosim sequencers on their own, q held
// =============================================================================
`timescale 1ns/1ps

module cosim_sequencers_tb;
    logic [15:0] q_standby = 16'haaaa, q_reset = 16'h0001;
    wire  [31:0] standby_rows, reset_rows;
    wire  [18:0] standby_columns;
    wire  [3:0]  reset_columns;

    escram_standby_cosim standby (.q(q_standby), .rows(standby_rows), .columns(standby_columns));
    escram_reset_cosim   reset   (.q(q_reset), .rows(reset_rows), .columns(reset_columns));

    // sae leaves x for 0 at the first clock edge; that is not a fall
    logic standby_sae = 1'b0, reset_sae = 1'b0;

    always @(standby_columns[1]) begin
        if (standby_sae === 1'b1 && standby_columns[1] === 1'b0) $display("standby sae_fall %.3f", $realtime);
        standby_sae = standby_columns[1];
    end

    always @(reset_columns[1]) begin
        if (reset_sae === 1'b1 && reset_columns[1] === 1'b0) $display("reset sae_fall %.3f", $realtime);
        reset_sae = reset_columns[1];
    end

    // times in ns
    always @(standby_columns[0]) $display("standby mark %.3f", $realtime);
    always @(reset_columns[0]) $display("reset mark %.3f", $realtime);

    initial #20000 $finish;
endmodule
