// =============================================================================
// escram_ctrl_reset_tb.sv    controller reset test: unknowns and release order
// =============================================================================
`timescale 1ns / 1ps

module escram_ctrl_reset_tb;

    localparam real HALF_NS   = 25.0;
    localparam int  OUT_BITS  = 70;
    localparam int  HOLD_HALF = 6;       // reset width in half cycles

    logic        clk = 1'b0;
    logic        rst_n;                  // unknown until the test asserts it
    logic        stop_req = 1'b0;
    logic        req = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] wdata = 16'h0000;
    logic [15:0] q = 16'ha5c3;           // d_b of a write-back is ~q, so some bits rise

    logic        stop_ack, ready, pre_b, sae, give, take;
    logic [15:0] rdata, wwl_en, rwl_b, d_b;

    escram_ctrl #(.REFRESH_CYCLES(40)) dut (
        .clk, .rst_n, .stop_req, .stop_ack, .req, .we, .addr, .wdata,
        .ready, .rdata, .wwl_en, .rwl_b, .d_b, .pre_b, .sae, .q,
        .give, .take, .took(1'b0), .given(1'b0)     // no sequencer: the controller keeps the macro
    );

    always #(HALF_NS) clk = ~clk;

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------
    wire [OUT_BITS-1:0] outputs = {give, take, stop_ack, ready, pre_b, sae, rdata, wwl_en, rwl_b, d_b};

    logic                checking = 1'b0;
    logic [OUT_BITS-1:0] seen_unknown = '0;
    int                  order_failures = 0;

    task automatic sample_unknowns;
        for (int i = 0; i < OUT_BITS; i++)
            if ($isunknown(outputs[i])) seen_unknown[i] = 1'b1;
    endtask

    always @(outputs) if (checking) begin
        #0 sample_unknowns();
    end

    // Every output is checked from the first clock fall with rst_n low
    initial begin
        #10 rst_n = 1'b0;
        @(negedge clk);
        #0.001 checking = 1'b1;
        sample_unknowns();
    end

    always #1 if (checking) sample_unknowns();

    // -------------------------------------------------------------------------
    // Release order
    // -------------------------------------------------------------------------
    // Reset must drop wwl_en, rwl and sae at once and leave d_b and pre_b
    // alone until the next clock fall, where they take their standby levels.
    task automatic order_failure(input string what, input int position);
        order_failures++;
        $display("FAIL reset at half cycle %0d of a refresh slot: %s at %0t", position, what, $realtime);
    endtask

    task automatic reset_at(input int position, input real offset_ns);
        logic [15:0] d_b_before;
        logic        pre_b_before;
        logic        fall_seen;

        d_b_before   = d_b;
        pre_b_before = pre_b;
        rst_n = 1'b0;
        #0.001;
        if (wwl_en !== 16'h0000) order_failure("wwl_en not cleared at once", position);
        if (rwl_b !== 16'hffff)  order_failure("rwl_b not cleared at once", position);
        if (sae !== 1'b0)        order_failure("sae not cleared at once", position);

        // unchanged until the fall
        fall_seen = 1'b0;
        fork
            begin
                @(negedge clk);
                fall_seen = 1'b1;
            end
            begin
                // one failure a signal and a reset
                logic d_b_moved, pre_b_moved;
                d_b_moved   = 1'b0;
                pre_b_moved = 1'b0;
                while (!fall_seen) begin
                    if (d_b !== d_b_before && !d_b_moved) begin
                        d_b_moved = 1'b1;
                        order_failure("d_b moved before the clock fall", position);
                    end
                    if (pre_b !== pre_b_before && !pre_b_moved) begin
                        pre_b_moved = 1'b1;
                        order_failure("pre_b moved before the clock fall", position);
                    end
                    #0.5;
                end
            end
        join

        #0.001;
        if (d_b !== 16'h0000) order_failure("d_b not at standby after the fall", position);
        if (pre_b !== 1'b0)   order_failure("pre_b not at standby after the fall", position);
        if (wwl_en !== 16'h0000 || rwl_b !== 16'hffff || sae !== 1'b0)
            order_failure("a wordline or sae active in reset", position);

        repeat (HOLD_HALF) #(HALF_NS);
        rst_n = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    int slot_starts;

    initial begin
        int position, moves, pre_b_rises;

        // power-up reset, released mid cycle, then the whole burst
        wait (checking);
        repeat (4) @(posedge clk);
        #12.5 rst_n = 1'b1;

        pre_b_rises = 0;
        repeat (16 * 4 + 8) begin
            @(posedge clk);
            #0.001 if (pre_b) pre_b_rises++;
        end
        if (pre_b_rises < 16) begin
            order_failures++;
            $display("FAIL burst after the power-up reset: pre_b high on %0d rising edges", pre_b_rises);
        end

        // reset at each half cycle of a refresh slot: early and late in it
        for (int offset_index = 0; offset_index < 2; offset_index++) begin
            for (position = 0; position < 8; position++) begin
                // R0 of the second slot of the burst after a release
                @(posedge pre_b);
                @(posedge pre_b);
                repeat (position) #(HALF_NS);
                #(offset_index == 0 ? 5.0 : 20.0);
                reset_at(position, offset_index == 0 ? 5.0 : 20.0);
            end
        end

        // last release and its burst
        repeat (16 * 4 + 8) @(posedge clk);
        checking = 1'b0;

        $display("reset_unknown_bits = %b", seen_unknown);
        $display("reset_order_failures = %0d", order_failures);
        $display("reset_unknowns = %0d", $countones(seen_unknown));
        $finish;
    end

    initial begin
        #1ms;
        $display("FAIL reset test timed out");
        $fatal(1);
    end

endmodule
