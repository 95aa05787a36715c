// =============================================================================
// escram_osc_model.sv    refresh oscillator, behavioural
// =============================================================================
`timescale 1ns / 1ps

module escram_osc_model (
    input  logic en,
    output logic clk
);

    real half_ns = 25.0;
    int  failures = 0;

    initial begin
        clk = 1'b0;
        if (!$value$plusargs("osc_half_ns=%f", half_ns))
            $fatal(1, "escram_osc_model: give the half period as +osc_half_ns=NS");
        if (half_ns <= 0.0)
            $fatal(1, "escram_osc_model: half period of %g ns", half_ns);
    end

    // Starts with a rising edge half a period after en, and once en falls
    // finishes the high phase and stays low.
    always begin
        wait (en === 1'b1);
        #(half_ns);
        while (en === 1'b1) begin
            clk = 1'b1;
            #(half_ns);
            clk = 1'b0;
            #(half_ns);
        end
    end

    // the stop is clean only from the high phase
    logic last_en = 1'b0;

    always @(en) begin
        if (last_en === 1'b1 && en !== 1'b1 && clk !== 1'b1) begin
            failures++;
            $display("FAIL oscillator enable fell with the clock low at %0t", $realtime);
        end
        last_en = en;
    end

endmodule
