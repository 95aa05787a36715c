// =============================================================================
// escram_ctrl.sv    Escram refresh controller, 20 MHz, both edges
// =============================================================================
`timescale 1ns / 1ps

module escram_ctrl #(parameter int REFRESH_CYCLES = 5000) (  // 250 us a row at 20 MHz
    input  logic        clk,
    input  logic        rst_n,      // asserted asynchronously
    input  logic        stop_req,   // clock-stop request
    output logic        stop_ack,   // handed over: the clock may stop
    input  logic        req,        // user request, four-phase with ready
    input  logic        we,         // 1 write, 0 read
    input  logic [3:0]  addr,       // row
    input  logic [15:0] wdata,
    output logic        ready,      // high once served, until req falls
    output logic [15:0] rdata,
    output logic [15:0] wwl_en,     // to the macro
    output logic [15:0] rwl_b,
    output logic [15:0] d_b,        // wbl = not d_b; parked 0, wbl high
    output logic        pre_b,      // precharge while low; standby 0
    output logic        sae,
    input  logic [15:0] q,          // 1 = stored 1
    output logic        give,       // parked, the sequencer may take the macro
    output logic        take,       // asks for the macro back
    input  logic        took,       // from the self-refresh sequencer
    input  logic        given
);

    localparam int TIMER_BITS = $clog2(REFRESH_CYCLES);

    // -------------------------------------------------------------------------
    // Reset release
    // -------------------------------------------------------------------------
    // rst_n clears the sequencer and the wordline and sae flops at once. Its
    // release passes two rising edges, and release_fall copies it on the fall
    // after, so d_b and pre_b reach standby only on a clock fall and no slot
    // starts before they have.
    logic release_meta, release_sync, release_fall;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {release_sync, release_meta} <= 2'b00;
        else        {release_sync, release_meta} <= {release_meta, 1'b1};

    always_ff @(negedge clk)
        release_fall <= release_sync;

    // -------------------------------------------------------------------------
    // Hand-over to the self-refresh sequencer
    // -------------------------------------------------------------------------
    // Four-phase on each side: give and took on entry, take and given on the
    // way back. took and given come from the always-on domain and are used only
    // after two flops. Out of reset the controller waits at CHECK for took to
    // pass them, so a reset while the sequencer owns the macro ends in a take.
    typedef enum logic [2:0] {CHECK, OWN, GIVE, HANDED, TAKE} hand_t;

    hand_t hand;
    logic  took_meta, took_seen, given_meta, given_seen;
    logic  handed;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {took_seen, took_meta, given_seen, given_meta} <= 4'b0000;
        else        {took_seen, took_meta, given_seen, given_meta} <= {took_meta, took, given_meta, given};

    // -------------------------------------------------------------------------
    // Sequencer state, rising edge
    // -------------------------------------------------------------------------
    logic                  busy;          // a slot is under way
    logic [1:0]            cycle;         // k after R_k of the slot
    logic                  has_read;
    logic                  has_write;
    logic                  is_refresh;
    logic                  is_user;
    logic [3:0]            row;
    logic [15:0]           wdata_slot;

    logic [3:0]            pointer;       // next row of the timed refresh
    logic                  burst;         // a burst of 16 refreshes is under way
    logic [3:0]            burst_count;
    logic                  burst_done;    // the last slot ended a burst
    logic                  due;
    logic [TIMER_BITS-1:0] timer;
    logic                  parked;
    logic                  served;

    logic [15:0]           q_slot;        // q taken at F1

    wire running    = release_sync && release_fall;
    wire slot_edge  = !busy || cycle == 2'd3;      // this rising edge may be R0
    wire timer_wrap = timer == TIMER_BITS'(REFRESH_CYCLES - 1);

    // Slot choice at R0: burst, due refresh, stop, user request
    wire start_burst  = burst;
    wire start_due    = !burst && due && !parked;
    wire stop_pending = !burst && !due && stop_req && !parked;
    wire start_user   = !burst && !due && !stop_req && !parked && req && !served;
    wire start_any    = start_burst || start_due || start_user;

    // The slot machine is held from give until given has passed its flops,
    // and out of reset while the sequencer owns the macro. It runs on the
    // first edge of TAKE after a parked stop, which re-arms the restart burst
    // while parked still keeps every slot from starting, so the burst starts
    // on the edge that sees given.
    wire owns    = (hand == CHECK && !took_seen) || hand == OWN || (hand == TAKE && (parked || given_seen));
    wire active  = running && owns;
    wire parking = active && slot_edge && stop_pending && burst_done;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy        <= 1'b0;
            cycle       <= 2'd0;
            has_read    <= 1'b0;
            has_write   <= 1'b0;
            is_refresh  <= 1'b0;
            is_user     <= 1'b0;
            row         <= 4'd0;
            wdata_slot  <= 16'h0000;
            pointer     <= 4'd0;
            burst       <= 1'b1;
            burst_count <= 4'd0;
            burst_done  <= 1'b0;
            due         <= 1'b0;
            timer       <= '0;
            parked      <= 1'b0;
            served      <= 1'b0;
        end else if (active) begin

            // refresh timer, frozen while parked
            if (!parked) begin
                timer <= timer_wrap ? '0 : timer + 1'b1;
            end
            if (!parked && timer_wrap) begin
                due <= 1'b1;
            end else if (slot_edge && start_due) begin
                due <= 1'b0;
            end

            // four-phase handshake
            if (served && !req) begin
                served <= 1'b0;
            end else if (busy && cycle == 2'd2 && is_user) begin
                served <= 1'b1;
            end

            if (slot_edge) begin
                busy       <= start_any;
                cycle      <= 2'd0;
                has_read   <= start_burst || start_due || (start_user && !we);
                has_write  <= start_burst || start_due || (start_user && we);
                is_refresh <= start_burst || start_due;
                is_user    <= start_user;

                if (start_burst) begin
                    row         <= pointer + burst_count;
                    burst_count <= burst_count + 1'b1;
                    burst       <= burst_count != 4'd15;
                    burst_done  <= burst_count == 4'd15;
                end else if (start_due) begin
                    row        <= pointer;
                    pointer    <= pointer + 1'b1;
                    burst_done <= 1'b0;
                end else if (start_user) begin
                    row        <= addr;
                    wdata_slot <= wdata;
                    burst_done <= 1'b0;
                end

                // a stop parks straight after a completed burst, else runs one
                if (stop_pending) begin
                    if (burst_done) begin
                        parked <= 1'b1;
                    end else begin
                        burst       <= 1'b1;
                        burst_count <= 4'd0;
                    end
                end

                // restart: a burst before anything else, and after every
                // hand-back whatever stop_req has done since
                if (parked && (!stop_req || hand == TAKE)) begin
                    parked      <= 1'b0;
                    burst       <= 1'b1;
                    burst_count <= 4'd0;
                    burst_done  <= 1'b0;
                end
            end else begin
                cycle <= cycle + 1'b1;
            end
        end
    end

    // hand-over state; a new give waits for the last took and given to fall
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hand   <= CHECK;
            give   <= 1'b0;
            take   <= 1'b0;
            handed <= 1'b0;
        end else if (running) begin
            case (hand)
                CHECK:
                    if (!took_seen) begin
                        hand <= OWN;
                    end else if (stop_req) begin
                        hand   <= HANDED;
                        handed <= 1'b1;
                    end else begin
                        hand <= TAKE;
                        take <= 1'b1;
                    end
                OWN:
                    if ((parking || (parked && stop_req)) && !took_seen && !given_seen) begin
                        hand <= GIVE;
                        give <= 1'b1;
                    end
                GIVE:
                    if (took_seen && stop_req) begin
                        hand   <= HANDED;
                        handed <= 1'b1;
                    end else if (took_seen) begin
                        hand <= TAKE;
                        take <= 1'b1;
                    end
                HANDED:
                    if (!stop_req) begin
                        hand   <= TAKE;
                        take   <= 1'b1;
                        handed <= 1'b0;
                    end
                TAKE:
                    if (given_seen) begin
                        hand <= OWN;
                        give <= 1'b0;
                        take <= 1'b0;
                    end
                default: hand <= CHECK;
            endcase
        end

    assign stop_ack = handed;
    assign ready    = served;

    // -------------------------------------------------------------------------
    // Output flops
    // -------------------------------------------------------------------------
    // An output that moves on both edges is the AND (or OR) of a rising-edge
    // and a falling-edge flop, and each of its edges comes from one flop only,
    // so it never glitches.
    wire at_r0 = active && slot_edge && start_any;
    wire at_r1 = busy && cycle == 2'd0;
    wire at_r2 = busy && cycle == 2'd1;
    wire at_r3 = busy && cycle == 2'd2;
    wire at_f0 = busy && cycle == 2'd0;
    wire at_f1 = busy && cycle == 2'd1;
    wire at_f2 = busy && cycle == 2'd2;
    wire at_f3 = busy && cycle == 2'd3;

    logic        sae_rise, sae_fall;
    logic [15:0] wwl_rise;
    logic        wwl_fall;
    logic        pre_rise;
    logic [15:0] d_rise;
    logic        d_fall;
    logic [15:0] rwl_fall;
    logic [15:0] rdata_fall;

    // sae: R1 to F1; wwl_en: F2 to R3
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sae_rise <= 1'b0;
            wwl_rise <= 16'h0000;
        end else begin
            if (at_r1 && has_read) sae_rise <= 1'b1;
            else if (at_r2)        sae_rise <= 1'b0;

            if (at_r2 && has_write) wwl_rise <= 16'h0001 << row;
            else if (at_r3)         wwl_rise <= 16'h0000;
        end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            sae_fall <= 1'b0;
            wwl_fall <= 1'b0;
            rwl_fall <= 16'hffff;
            q_slot   <= 16'h0000;
            rdata_fall <= 16'h0000;
        end else begin
            if (at_f0 && has_read) sae_fall <= 1'b1;
            else if (at_f1)        sae_fall <= 1'b0;

            if (at_f2 && has_write) wwl_fall <= 1'b1;
            else if (at_f3)         wwl_fall <= 1'b0;

            // rwl_b: F0 to F1
            if (at_f0 && has_read) rwl_fall <= ~(16'h0001 << row);
            else if (at_f1)        rwl_fall <= 16'hffff;

            if (at_f1 && has_read) begin
                q_slot <= q;
                if (is_user) rdata_fall <= q;
            end
        end

    // pre_b and d_b hold through reset until the next clock fall. d_b parks
    // low between operations, so every wbl sits at vdd and a held 1 leaks
    // only through its junctions; d_b carries data from R2 to F3 of a write.
    always_ff @(posedge clk)
        if (!release_fall) begin
            pre_rise <= 1'b0;
            d_rise   <= 16'h0000;
        end else begin
            if (at_r0)
                pre_rise <= !start_user || !we;
            else if (at_r2)
                pre_rise <= 1'b0;

            if (at_r2 && has_write)
                d_rise <= is_refresh ? ~q_slot : ~wdata_slot;
            else if (running && slot_edge)
                d_rise <= 16'h0000;
        end

    always_ff @(negedge clk)
        if (!release_sync)           d_fall <= 1'b0;
        else if (at_f1 && has_write) d_fall <= 1'b1;
        else if (at_f3)              d_fall <= 1'b0;

    assign sae    = sae_rise & sae_fall;
    assign wwl_en = wwl_rise & {16{wwl_fall}};
    assign rwl_b  = rwl_fall;
    assign pre_b  = pre_rise & release_fall;
    assign d_b    = d_rise & {16{d_fall}};
    assign rdata  = rdata_fall;

endmodule
