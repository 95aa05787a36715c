// =============================================================================
// escram_sr_power_tb.sv    activity of one self-refresh burst
// =============================================================================
`timescale 1ns / 1ps

module escram_sr_power_tb;

    localparam real HALF_NS     = 25.0;
    localparam real MARGIN_NS   = 50.0;
    localparam int  WAIT_CYCLES = 400;
    localparam int  WAIT_EDGES  = 1000;

    logic        clk = 1'b0, clock_on = 1'b1;
    logic        rst_n = 1'b0, por_n = 1'b0, ctrl_on = 1'b1;
    logic        stop_req = 1'b0, mon_req = 1'b0;
    logic [15:0] q = 16'h5555;

    logic        stop_ack, ready, pre_b, sae, osc_clk, osc_en, arm, vref_en;
    logic [15:0] rdata, wwl_en, rwl_b, d_b;

    escram_logic dut (
        .clk(clk), .rst_n(rst_n), .ctrl_on(ctrl_on), .stop_req(stop_req), .stop_ack(stop_ack), .req(1'b0),
        .we(1'b0), .addr(4'd0), .wdata(16'h0000), .ready(ready), .rdata(rdata),
        .por_n(por_n), .osc_clk(osc_clk), .osc_en(osc_en), .arm(arm), .mon_req(mon_req), .vref_en(vref_en),
        .wwl_en(wwl_en), .rwl_b(rwl_b), .d_b(d_b), .pre_b(pre_b), .sae(sae), .q(q)
    );

    escram_osc_model oscillator (.en(osc_en), .clk(osc_clk));

    initial forever begin
        #(HALF_NS);
        if (clock_on) clk = ~clk;
        else          wait (clock_on);
    end

    // -------------------------------------------------------------------------
    // Macro and monitor stand-ins
    // -------------------------------------------------------------------------
    // Each row reads back the inverse of the one before, so d_b moves half
    // its bits every row. The monitor's request falls when arm rises.
    always @(posedge pre_b) q = ~q;

    always @(posedge arm) mon_req = 1'b0;

    // -------------------------------------------------------------------------
    // Counts inside the window
    // -------------------------------------------------------------------------
    bit recording = 1'b0;
    int rows = 0, arms = 0, failures = 0;

    always @(posedge pre_b) if (recording) rows++;
    always @(posedge arm)   if (recording) arms++;

    task automatic fail(string what);
        failures++;
        $display("FAIL %s at %0t", what, $realtime);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        int  waited;
        real opened_at, osc_half_ns;

        if (!$value$plusargs("osc_half_ns=%f", osc_half_ns))
            $fatal(1, "escram_sr_power_tb: give the oscillator's half period as +osc_half_ns=NS");

        // reset
        repeat (2) @(negedge clk);
        por_n = 1'b1;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (16 * 4 + 16) @(posedge clk);

        // hand the macro to the sequencer
        stop_req = 1'b1;
        waited = 0;
        while (!stop_ack && waited < WAIT_CYCLES) begin
            @(posedge clk);
            waited++;
        end
        if (!stop_ack) fail("stop not acknowledged");

        // The controller's domain goes down: clock stopped, reset held and
        // every output isolated. Its flops keep their last state here.
        @(negedge clk);
        clock_on = 1'b0;
        ctrl_on = 1'b0;
        rst_n = 1'b0;

        waited = 0;
        while (osc_en !== 1'b0 && waited < WAIT_EDGES) begin
            #(osc_half_ns);
            waited++;
        end
        if (osc_en !== 1'b0) fail("oscillator still enabled after the hand-over");
        #(MARGIN_NS);

        // one burst, from the monitor's request to the stopped oscillator
        $dumpfile("sr_power.vcd");
        $dumpvars(0, dut);
        opened_at = $realtime;
        recording = 1'b1;
        #(MARGIN_NS);
        mon_req = 1'b1;

        waited = 0;
        while (!(arms == 1 && arm === 1'b0 && osc_en === 1'b0) && waited < WAIT_EDGES) begin
            #(osc_half_ns);
            waited++;
        end
        if (osc_en !== 1'b0) fail("oscillator still enabled after the re-arm");
        #(MARGIN_NS);
        recording = 1'b0;

        $display("sr_rows_recorded = %0d", rows);
        $display("sr_arms_recorded = %0d", arms);
        $display("sr_window_ns = %0.3f", $realtime - opened_at);
        $display("sr_osc_half_ns = %0.3f", osc_half_ns);
        $display("failures = %0d", failures + oscillator.failures);
        $finish;
    end

endmodule
