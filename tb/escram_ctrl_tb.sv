// =============================================================================
// escram_ctrl_tb.sv    refresh controller around the macro model
// =============================================================================
`timescale 1ns / 1ps

module escram_ctrl_tb;

    localparam real HALF_NS     = 25.0;
    localparam real PERIOD_MS   = 4.0;
    localparam real SLOT_NS     = 200.0;
    localparam real BURST_NS    = 16 * SLOT_NS + 200.0;   // a burst and the release synchroniser
    localparam real BOUND_MS    = 7.6;

    logic        clk = 1'b0, clock_on = 1'b1;
    logic        rst_n = 1'b0, stop_req = 1'b0, req = 1'b0, we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] wdata = 16'h0000;
    logic        stop_ack, ready;
    logic [15:0] rdata, wwl_en, rwl_b, d_b, q;
    logic        pre_b, sae;

    escram_ctrl dut (.clk, .rst_n, .stop_req, .stop_ack, .req, .we, .addr, .wdata, .ready, .rdata,
                     .wwl_en, .rwl_b, .d_b, .pre_b, .sae, .q);
    escram_model macro (.wwl_en, .rwl_b, .d_b, .pre_b, .sae, .q);

    always #(HALF_NS) if (clock_on) clk = ~clk;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    int  failures = 0;
    bit  chain = 1'b0;                 // ages bounded by BOUND_MS too
    bit  watching = 1'b0;              // ages asserted
    real down_ns = 0.0;                // time in stops and resets so far
    real last_pulse [16];
    real down_at_pulse [16];
    logic [15:0] expected [16];

    task automatic fail(string what);
        failures++;
        $display("FAIL %s at %0t", what, $realtime);
    endtask

    // row age from the wwl_en pulses
    for (genvar r = 0; r < 16; r++) begin : age
        always @(posedge wwl_en[r]) begin
            real age_ns, allowed_ns;
            age_ns = $realtime - last_pulse[r];
            allowed_ns = PERIOD_MS * 1e6 + SLOT_NS + (down_ns - down_at_pulse[r])
                         + ((down_ns > down_at_pulse[r]) ? BURST_NS : 0.0);
            if (watching && age_ns > allowed_ns)
                fail($sformatf("row %0d refreshed %.1f us after its last write, %.1f us allowed",
                               r, age_ns / 1e3, allowed_ns / 1e3));
            if (watching && chain && age_ns > BOUND_MS * 1e6)
                fail($sformatf("row %0d aged %.1f us, past %.1f ms", r, age_ns / 1e3, BOUND_MS));
            last_pulse[r] = $realtime;
            down_at_pulse[r] = down_ns;
        end
    end

    // parked write data: d_b leaves 0 only at R2 of a write and is back by F3,
    // with the write's wwl_en pulse between, unless a reset cut the write short
    bit      parking_checked = 1'b0;
    realtime unparked_at = -1.0;
    bit      wrote = 1'b0;

    always @(d_b) begin
        if (d_b !== 16'h0000 && unparked_at < 0.0) begin
            unparked_at = $realtime;
            wrote = 1'b0;
        end else if (d_b === 16'h0000 && unparked_at >= 0.0) begin
            if (parking_checked && $realtime - unparked_at > 3 * HALF_NS + 0.5)
                fail($sformatf("d_b left its parked 0 for %.1f ns", $realtime - unparked_at));
            if (parking_checked && !wrote)
                fail("d_b left its parked 0 with no write");
            unparked_at = -1.0;
        end
    end

    always @(posedge |wwl_en or negedge rst_n) if (unparked_at >= 0.0) wrote = 1'b1;

    // -------------------------------------------------------------------------
    // User port
    // -------------------------------------------------------------------------
    task automatic user(input bit write, input int row, input logic [15:0] data, output logic [15:0] read);
        int waited;
        @(negedge clk);
        we = write; addr = row[3:0]; wdata = data; req = 1'b1;
        waited = 0;
        while (!ready && waited < 200) begin
            @(posedge clk);
            waited++;
        end
        if (!ready) fail($sformatf("request on row %0d not served in 200 cycles", row));
        read = rdata;
        @(negedge clk);
        req = 1'b0;
        @(posedge clk);
        if (write) expected[row] = data;
    endtask

    task automatic check_all(string when);
        logic [15:0] read;
        for (int r = 0; r < 16; r++) begin
            user(1'b0, r, 16'h0000, read);
            if (read !== expected[r])
                fail($sformatf("%s: row %0d reads %h, %h written", when, r, read, expected[r]));
        end
    endtask

    task automatic run_ms(real ms);
        #(ms * 1e6);
    endtask

    // a point k half cycles after the rising edge that starts a refresh slot
    task automatic at_refresh_half_cycle(int k);
        @(posedge pre_b);
        #(k * HALF_NS + 5.0);
    endtask

    task automatic clock_stop(real ms);
        int waited;
        stop_req = 1'b1;
        waited = 0;
        while (!stop_ack && waited < 400) begin
            @(posedge clk);
            waited++;
        end
        if (!stop_ack) fail("stop not acknowledged in 400 cycles");
        if (pre_b !== 1'b0 || sae !== 1'b0 || wwl_en !== 16'h0000 || rwl_b !== 16'hffff || d_b !== 16'h0000)
            fail("stop acknowledged outside the parked standby state");
        @(negedge clk);
        clock_on = 1'b0;
        #(ms * 1e6);
        down_ns += ms * 1e6;
        clock_on = 1'b1;
        #(HALF_NS);
        stop_req = 1'b0;
    endtask

    task automatic reset_for(real ms);
        rst_n = 1'b0;
        #(ms * 1e6);
        down_ns += ms * 1e6;
        rst_n = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        logic [15:0] read;
        for (int r = 0; r < 16; r++) begin
            last_pulse[r] = 0.0;
            down_at_pulse[r] = 0.0;
            expected[r] = 16'h0000;
        end

        // power-up reset and data
        #(10 * HALF_NS);
        rst_n = 1'b1;
        parking_checked = 1'b1;
        #(BURST_NS);
        for (int r = 0; r < 16; r++)
            user(1'b1, r, (r % 2) ? 16'haaaa : 16'h5555, read);
        watching = 1'b1;

        // many refresh periods
        run_ms(3 * PERIOD_MS);
        check_all("after three refresh periods");

        // clock stopped at each half cycle of a refresh slot, rows aged first
        for (int k = 0; k < 8; k++) begin
            run_ms(1.0 + 0.3 * k);
            at_refresh_half_cycle(k);
            clock_stop(1.0);
            check_all($sformatf("after a stop at half cycle %0d", k));
        end

        // reset at each half cycle of a refresh slot
        for (int k = 0; k < 8; k++) begin
            run_ms(1.0 + 0.3 * k);
            at_refresh_half_cycle(k);
            reset_for(1.0);
            check_all($sformatf("after a reset at half cycle %0d", k));
        end

        // chains inside the bound, the oldest row at the start
        chain = 1'b1;
        @(posedge wwl_en[15]);
        run_ms(PERIOD_MS - 0.01);
        clock_stop(1.7);
        reset_for(1.7);
        #(BURST_NS);
        check_all("after a stop then a reset");
        @(posedge wwl_en[15]);
        run_ms(PERIOD_MS - 0.01);
        reset_for(1.7);
        #(5 * SLOT_NS);
        reset_for(1.7);
        #(BURST_NS);
        check_all("after a reset then a reset");
        chain = 1'b0;

        // user requests at each half cycle of a refresh slot
        for (int k = 0; k < 8; k++) begin
            at_refresh_half_cycle(k);
            user(1'b1, k, 16'h00ff ^ (16'h1111 * k), read);
            user(1'b0, k, 16'h0000, read);
            if (read !== expected[k])
                fail($sformatf("user read at half cycle %0d: row %0d reads %h, %h written", k, k, read, expected[k]));
        end
        check_all("after requests during refreshes");

        // nothing refreshes: held in reset past 8 ms, the 1s must be lost
        watching = 1'b0;
        rst_n = 1'b0;
        run_ms(2 * PERIOD_MS + 1.0);
        rst_n = 1'b1;
        #(BURST_NS);
        begin
            int lost;
            lost = 0;
            for (int r = 0; r < 16; r++) begin
                user(1'b0, r, 16'h0000, read);
                if (read !== expected[r]) lost++;
            end
            if (lost == 0) fail("data survived 9 ms without refresh");
            $display("rows lost without refresh = %0d", lost);
        end

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(200.0 * 1e6);
        $display("FAIL controller bench timed out");
        $fatal(1);
    end

endmodule
