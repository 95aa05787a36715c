// =============================================================================
// escram_ctrl_tb.sv    controller and self-refresh around the macro model
// =============================================================================
`timescale 1ns / 1ps

module escram_ctrl_tb;

    localparam real HALF_NS     = 25.0;
    localparam real PERIOD_MS   = 4.0;
    localparam real SLOT_NS     = 200.0;
    localparam real BURST_NS    = 16 * SLOT_NS + 200.0;   // a burst and the release synchroniser
    localparam real BOUND_MS    = 7.6;
    localparam int  SR_SLOT     = 14;                     // half periods of the oscillator

    logic        clk = 1'b0, clock_on = 1'b1;
    logic        stop_req = 1'b0, req = 1'b0, we = 1'b0;
    logic        rst_n, por_n, ctrl_on = 1'b1;     // resets asserted from unknown, so their edges reset
    logic [3:0]  addr = 4'd0;
    logic [15:0] wdata = 16'h0000;
    logic        stop_ack, ready;
    logic [15:0] rdata, wwl_en, rwl_b, d_b, q;
    logic        pre_b, sae;
    logic        osc_clk, osc_en, arm, mon_req, vref_en;

    escram_logic dut (.clk, .rst_n, .ctrl_on, .stop_req, .stop_ack, .req, .we, .addr, .wdata, .ready, .rdata,
                      .por_n, .osc_clk, .osc_en, .arm, .mon_req, .vref_en,
                      .wwl_en, .rwl_b, .d_b, .pre_b, .sae, .q);
    escram_model         macro      (.wwl_en, .rwl_b, .d_b, .pre_b, .sae, .q);
    escram_osc_model     oscillator (.en(osc_en), .clk(osc_clk));
    escram_monitor_model monitor    (.arm, .req(mon_req));

    // The clock restarts half a cycle after clock_on rises, so a bench can
    // place the controller's first edge after a stop where it wants it.
    initial forever begin
        #(HALF_NS);
        if (clock_on) clk = ~clk;
        else          wait (clock_on);
    end

    // -------------------------------------------------------------------------
    // Self-refresh timing
    // -------------------------------------------------------------------------
    // The hand-over bound covers the oscillator's start and the sequencer's
    // synchroniser, the row under way, the slot that brings vref up and the
    // controller's own synchroniser. A row in self-refresh is refreshed within
    // a monitor period of its last refresh, plus the sequencer's burst, one
    // controller burst around a hand-over, and the hand-over itself.
    real osc_half_ns, monitor_period_ns;
    real handover_ns, sr_burst_ns, sr_allowed_ns;

    initial begin
        if (!$value$plusargs("osc_half_ns=%f", osc_half_ns))
            $fatal(1, "escram_ctrl_tb: give +osc_half_ns=NS");
        if (!$value$plusargs("monitor_period_ns=%f", monitor_period_ns))
            $fatal(1, "escram_ctrl_tb: give +monitor_period_ns=NS");
        handover_ns   = 40 * osc_half_ns + 300.0;
        sr_burst_ns   = 18 * SR_SLOT * osc_half_ns;
        sr_allowed_ns = monitor_period_ns + sr_burst_ns + BURST_NS + handover_ns;
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    int  failures = 0;
    bit  chain = 1'b0;                 // ages bounded by BOUND_MS too
    bit  watching = 1'b0;              // ages asserted
    real down_ns = 0.0;                // time in stops and resets so far
    bit  sr_ages = 1'b0;               // ages bounded by the self-refresh bound instead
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
            if (sr_ages) allowed_ns = sr_allowed_ns;
            if (watching && age_ns > allowed_ns)
                fail($sformatf("row %0d refreshed %.1f us after its last write, %.1f us allowed",
                               r, age_ns / 1e3, allowed_ns / 1e3));
            if (watching && chain && age_ns > BOUND_MS * 1e6)
                fail($sformatf("row %0d aged %.1f us, past %.1f ms", r, age_ns / 1e3, BOUND_MS));
            last_pulse[r] = $realtime;
            down_at_pulse[r] = down_ns;
        end
    end

    // parked write data: d_b leaves 0 only at R2 of a write and is back by F3
    // (E4 to E12 in self-refresh), with the write's wwl_en pulse between,
    // unless a reset cut the write short
    bit      parking_checked = 1'b0;
    realtime unparked_at = -1.0;
    real     unparked_for = 0.0;
    bit      wrote = 1'b0;

    always @(d_b) begin
        if (d_b !== 16'h0000 && unparked_at < 0.0) begin
            unparked_at = $realtime;
            unparked_for = dut.owner ? 8 * osc_half_ns : 3 * HALF_NS;
            wrote = 1'b0;
        end else if (d_b === 16'h0000 && unparked_at >= 0.0) begin
            if (parking_checked && $realtime - unparked_at > unparked_for + 0.5)
                fail($sformatf("d_b left its parked 0 for %.1f ns", $realtime - unparked_at));
            if (parking_checked && !wrote)
                fail("d_b left its parked 0 with no write");
            unparked_at = -1.0;
        end
    end

    always @(posedge |wwl_en or negedge rst_n) if (unparked_at >= 0.0) wrote = 1'b1;

    // every control at standby on both sides of each change of owner
    function automatic bit at_standby(logic [15:0] wwl, logic [15:0] rwl, logic [15:0] data, logic pre, logic sense);
        return wwl === 16'h0000 && rwl === 16'hffff && data === 16'h0000 && pre === 1'b0 && sense === 1'b0;
    endfunction

    int owner_changes = 0;

    always @(dut.owner) if (parking_checked) begin
        owner_changes++;
        if (!at_standby(dut.seq_wwl_en, dut.seq_rwl_b, dut.seq_d_b, dut.seq_pre_b, dut.seq_sae))
            fail($sformatf("owner set to %b with the sequencer's controls away from standby", dut.owner));
        if (!at_standby(dut.wwl_en_iso, dut.rwl_b_iso, dut.d_b_iso, dut.pre_b_iso, dut.sae_iso))
            fail($sformatf("owner set to %b with the controller's controls away from standby", dut.owner));
        #0.001;
        if (!at_standby(wwl_en, rwl_b, d_b, pre_b, sae))
            fail($sformatf("macro controls away from standby just after owner set to %b", dut.owner));
    end

    // no unknown reaches the macro, whatever the controller's power does
    bit macro_known = 1'b1;

    always @(wwl_en or rwl_b or d_b or pre_b or sae) if (parking_checked) begin
        if ((^{wwl_en, rwl_b, d_b, pre_b, sae} === 1'bx) && macro_known)
            fail($sformatf("unknown macro control: wwl_en %h rwl_b %h d_b %h pre_b %b sae %b", wwl_en, rwl_b, d_b, pre_b, sae));
        macro_known = !(^{wwl_en, rwl_b, d_b, pre_b, sae} === 1'bx);
    end

    // vref up for at least one sequencer slot before every read
    real vref_rose_at = 0.0;

    always @(posedge vref_en) vref_rose_at = $realtime;

    always @(posedge sae) if (parking_checked)
        if (vref_en !== 1'b1 || $realtime - vref_rose_at < SR_SLOT * osc_half_ns - 0.01)
            fail($sformatf("sae with vref_en %b, up for %.1f ns", vref_en, $realtime - vref_rose_at));

    // bursts seen, and a stopped oscillator between them
    int  sr_bursts = 0;
    bit  quiet_watch = 1'b0;
    real arm_fell_at = 0.0;

    always @(posedge wwl_en[15]) if (dut.owner === 1'b1) sr_bursts++;

    always @(negedge arm) begin
        arm_fell_at = $realtime;
        if (quiet_watch) begin
            #(2000.0);
            if (quiet_watch && osc_en !== 1'b0) fail("oscillator still enabled 2 us after a re-arm");
        end
    end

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

    // stop_req raised, and stop_ack awaited for up to 400 cycles
    task automatic request_stop();
        int waited;
        stop_req = 1'b1;
        waited = 0;
        while (!stop_ack && waited < 400) begin
            @(posedge clk);
            waited++;
        end
        if (!stop_ack) fail("stop not acknowledged in 400 cycles");
    endtask

    task automatic clock_stop(real ms);
        request_stop();
        if (!at_standby(wwl_en, rwl_b, d_b, pre_b, sae)) fail("stop acknowledged outside the parked standby state");
        @(negedge clk);
        clock_on = 1'b0;
        #(ms * 1e6);
        down_ns += ms * 1e6;
        clock_on = 1'b1;
        #(HALF_NS + 5.0);
        stop_req = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Self-refresh
    // -------------------------------------------------------------------------
    task automatic sr_enter();
        request_stop();
        if (dut.owner !== 1'b1) fail("stop acknowledged before the sequencer took the macro");
        if (!at_standby(wwl_en, rwl_b, d_b, pre_b, sae)) fail("stop acknowledged outside the parked standby state");
        sr_ages = 1'b1;
        @(negedge clk);
        clock_on = 1'b0;
    endtask

    // the clock restarts and its first rise, at_ns from now, raises take
    task automatic sr_leave_at(real at_ns);
        if (at_ns < HALF_NS) fail("take placed before the clock can restart");
        #(at_ns - HALF_NS);
        stop_req = 1'b0;
        clock_on = 1'b1;
        #(HALF_NS + handover_ns + BURST_NS);
        sr_ages = 1'b0;
    endtask

    // n rows into the sequencer's next burst, at its E0
    task automatic sequencer_row(int n);
        bit seen;
        seen = 1'b0;
        fork
            begin
                repeat (n + 1) @(posedge dut.seq_pre_b);
                seen = 1'b1;
            end
            #(2 * monitor_period_ns);
        join_any
        disable fork;
        if (!seen) fail("no self-refresh burst within two monitor periods");
    endtask

    // a controller reset with the clock stopped, then two monitor periods
    // before the clock runs again
    task automatic sr_reset(real width_ns, string when);
        int bursts_at;
        bursts_at = sr_bursts;
        rst_n = 1'b0;
        #(width_ns);
        rst_n = 1'b1;
        #(2 * monitor_period_ns);
        expect_bursts(bursts_at, 2, $sformatf("in two monitor periods after a reset %s", when));
        sr_leave_at(HALF_NS);
        check_all($sformatf("after a reset %s", when));
    endtask

    task automatic expect_bursts(int bursts_at, int least, string when);
        if (sr_bursts - bursts_at < least)
            fail($sformatf("%0d self-refresh bursts %s, %0d expected", sr_bursts - bursts_at, when, least));
    endtask

    // The controller's domain switched off: its outputs unknown, and the flops
    // that have no reset lose their state.
    task automatic power_off();
        ctrl_on = 1'b0;
        rst_n = 1'b0;
        force dut.ctrl_give = 1'bx;
        force dut.ctrl_take = 1'bx;
        force dut.ctrl_wwl_en = 16'hxxxx;
        force dut.ctrl_rwl_b = 16'hxxxx;
        force dut.ctrl_d_b = 16'hxxxx;
        force dut.ctrl_pre_b = 1'bx;
        force dut.ctrl_sae = 1'bx;
        force dut.controller.release_fall = 1'bx;
        force dut.controller.pre_rise = 1'bx;
        force dut.controller.d_rise = 16'hxxxx;
        force dut.controller.d_fall = 1'bx;
    endtask

    task automatic power_on();
        ctrl_on = 1'b1;
        release dut.ctrl_give;
        release dut.ctrl_take;
        release dut.ctrl_wwl_en;
        release dut.ctrl_rwl_b;
        release dut.ctrl_d_b;
        release dut.ctrl_pre_b;
        release dut.ctrl_sae;
        release dut.controller.release_fall;
        release dut.controller.pre_rise;
        release dut.controller.d_rise;
        release dut.controller.d_fall;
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
        rst_n = 1'b0;
        por_n = 1'b0;
        #(4 * HALF_NS);
        por_n = 1'b1;
        #(6 * HALF_NS);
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

        // self-refresh with the clock stopped, three and a half monitor periods
        begin
            int bursts_at;
            bursts_at = sr_bursts;
            quiet_watch = 1'b1;
            sr_enter();
            #(3.5 * monitor_period_ns);
            quiet_watch = 1'b0;
            sr_leave_at(HALF_NS);
            expect_bursts(bursts_at, 3, "in three and a half monitor periods");
            check_all("after self-refresh with the clock stopped");
        end

        // take at each half period of a row slot in a self-refresh burst
        for (int k = 0; k < SR_SLOT; k++) begin
            sr_enter();
            sequencer_row(3);
            sr_leave_at((SR_SLOT + k + 0.4) * osc_half_ns);
            check_all($sformatf("after a take at half period %0d of a self-refresh slot", k));
        end

        // take at each half period from the monitor's request to the first row,
        // through the synchroniser and the slot that brings vref up
        for (int k = 0; k < SR_SLOT + 4; k++) begin
            sr_enter();
            wait (arm === 1'b0);
            sr_leave_at(arm_fell_at + monitor_period_ns + (k + 0.4) * osc_half_ns - $realtime);
            check_all($sformatf("after a take at half period %0d from the monitor's request", k));
        end

        // take at each half period of the second half of the last row's slot,
        // the arm pulse and the return to between bursts
        for (int k = 0; k < SR_SLOT + 2; k++) begin
            sr_enter();
            sequencer_row(15);
            sr_leave_at((SR_SLOT / 2 + k + 0.4) * osc_half_ns);
            check_all($sformatf("after a take at half period %0d of the last row's slot", SR_SLOT / 2 + k));
        end

        // take within two controller cycles of the monitor's request, either side
        for (int k = 0; k < 8; k++) begin
            real offset_ns;
            offset_ns = (k < 4) ? -95.0 + 25.0 * k : 20.0 + 25.0 * (k - 4);
            sr_enter();
            wait (arm === 1'b0);
            sr_leave_at(arm_fell_at + monitor_period_ns + offset_ns - $realtime);
            check_all($sformatf("after a take %.0f ns from the monitor's request", offset_ns));
        end

        // controller reset in self-refresh, the clock stopped: between bursts, then in one
        sr_enter();
        #(0.5 * monitor_period_ns);
        sr_reset(1000.0, "in self-refresh between bursts");

        sr_enter();
        sequencer_row(6);
        #(3 * osc_half_ns);
        sr_reset(200.0, "in a self-refresh burst");

        // controller switched off in self-refresh, and on again
        begin
            int bursts_at;
            sr_enter();
            #(0.3 * monitor_period_ns);
            bursts_at = sr_bursts;
            power_off();
            #(2 * monitor_period_ns);
            expect_bursts(bursts_at, 2, "in two monitor periods with the controller off");
            power_on();
            clock_on = 1'b1;
            #(10 * HALF_NS);
            stop_req = 1'b0;
            #(4 * HALF_NS);
            rst_n = 1'b1;
            #(handover_ns + BURST_NS + 200.0);
            sr_ages = 1'b0;
            check_all("after the controller was switched off in self-refresh");
        end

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

        $display("owner_changes = %0d", owner_changes);
        $display("self_refresh_bursts = %0d", sr_bursts);
        $display("failures = %0d", failures + oscillator.failures + monitor.failures);
        $finish;
    end

    initial begin
        #(400.0 * 1e6);
        $display("FAIL controller bench timed out");
        $fatal(1);
    end

endmodule
