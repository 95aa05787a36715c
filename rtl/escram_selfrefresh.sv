// =============================================================================
// escram_selfrefresh.sv    self-refresh sequencer, always-on domain
// =============================================================================
`timescale 1ns / 1ps

module escram_selfrefresh (
    input  logic        osc_clk,    // both edges
    input  logic        por_n,      // always-on power-on reset, asserted asynchronously
    input  logic        give,       // from the controller, isolated
    input  logic        take,       // from the controller, isolated
    output logic        took,
    output logic        given,
    output logic        owner,      // 1 while the sequencer owns the macro
    input  logic        mon_req,    // retention monitor tripped, until arm
    output logic        arm,
    output logic        osc_en,
    output logic        vref_en,
    output logic [15:0] wwl_en,     // to the owner select
    output logic [15:0] rwl_b,
    output logic [15:0] d_b,
    output logic        pre_b,
    output logic        sae,
    input  logic [15:0] q
);

    localparam logic [2:0] SLOT_LAST = 3'd6;   // a slot is 7 cycles, 14 half periods
    localparam logic [2:0] ARM_DONE  = 3'd3;   // arm falls on the third rise after its own

    typedef enum logic [2:0] {IDLE, ENTER, OWN, BURST, REARM, EXIT, GIVEN} state_t;

    // -------------------------------------------------------------------------
    // Synchronisers
    // -------------------------------------------------------------------------
    logic give_meta, give_seen, take_meta, take_seen, req_meta, req_seen;

    always_ff @(posedge osc_clk or negedge por_n)
        if (!por_n) {give_seen, give_meta, take_seen, take_meta, req_seen, req_meta} <= 6'b000000;
        else        {give_seen, give_meta, take_seen, take_meta, req_seen, req_meta}
                        <= {give_meta, give, take_meta, take, req_meta, mon_req};

    // -------------------------------------------------------------------------
    // Sequence, rising edge
    // -------------------------------------------------------------------------
    state_t     state;
    logic [2:0] phase;          // rising edges since E0 of the slot, or since arm rose
    logic [3:0] row;
    logic       row_slot;       // 0: the lead-in slot that brings vref up
    logic       hold;

    wire slot_end  = phase == SLOT_LAST;
    wire start_row = state == BURST && slot_end && !take_seen && (!row_slot || row != 4'd15);
    wire in_row    = state == BURST && row_slot;

    always_ff @(posedge osc_clk or negedge por_n) begin
        if (!por_n) begin
            state    <= IDLE;
            phase    <= 3'd0;
            row      <= 4'd0;
            row_slot <= 1'b0;
            owner    <= 1'b0;
            took     <= 1'b0;
            given    <= 1'b0;
            vref_en  <= 1'b1;
        end else begin
            case (state)
                // a take with the controls already here is answered at once
                IDLE:
                    if (take_seen) begin
                        given <= 1'b1;
                        state <= GIVEN;
                    end else if (give_seen) begin
                        owner <= 1'b1;
                        state <= ENTER;
                    end

                ENTER: begin
                    took  <= 1'b1;
                    phase <= 3'd0;
                    state <= REARM;
                end

                OWN:
                    if (take_seen) begin
                        vref_en <= 1'b1;
                        phase   <= 3'd0;
                        state   <= EXIT;
                    end else if (req_seen) begin
                        vref_en  <= 1'b1;
                        phase    <= 3'd0;
                        row_slot <= 1'b0;
                        state    <= BURST;
                    end

                // take ends the burst only at a slot boundary, so the row under way finishes
                BURST:
                    if (!slot_end) begin
                        phase <= phase + 3'd1;
                    end else begin
                        phase <= 3'd0;
                        if (take_seen) begin
                            row_slot <= 1'b0;
                            state    <= EXIT;
                        end else if (start_row) begin
                            row      <= row_slot ? row + 4'd1 : 4'd0;
                            row_slot <= 1'b1;
                        end else begin
                            row_slot <= 1'b0;
                            state    <= REARM;
                        end
                    end

                // the arm pulse always runs to its end, then take wins over mon_req
                REARM:
                    if (phase != ARM_DONE) begin
                        phase <= phase + 3'd1;
                    end else if (take_seen) begin
                        phase <= 3'd0;
                        state <= EXIT;
                    end else if (!req_seen) begin
                        vref_en <= 1'b0;
                        phase   <= 3'd0;
                        state   <= OWN;
                    end

                // A take withdrawn by a controller reset or power-off keeps the
                // controls here, so self-refresh goes on.
                EXIT:
                    if (!slot_end) begin
                        phase <= phase + 3'd1;
                    end else begin
                        phase <= 3'd0;
                        if (take_seen) begin
                            owner <= 1'b0;
                            given <= 1'b1;
                            state <= GIVEN;
                        end else begin
                            vref_en <= 1'b0;
                            state   <= OWN;
                        end
                    end

                GIVEN:
                    if (!give_seen && !take_seen) begin
                        took  <= 1'b0;
                        given <= 1'b0;
                        state <= IDLE;
                    end

                default: state <= IDLE;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Oscillator enable
    // -------------------------------------------------------------------------
    // wake sets hold asynchronously, so an input that falls again before the
    // first rising edge (a controller reset just after give) cannot take
    // osc_en down with the clock low. hold is cleared only on a rising edge,
    // once the state is quiet and the synchronisers have caught up with wake.
    // The power-on reset sets hold too, because the flop can have only one
    // asynchronous load, and gates osc_en instead: the oscillator then runs
    // for one cycle after por_n is released.
    wire quiet = state == IDLE || state == OWN || state == GIVEN;

    wire wake = (state == IDLE  && (give || take))
             || (state == OWN   && (take || mon_req))
             || (state == GIVEN && !give && !take);

    wire pending = (state == IDLE  && (give_seen || take_seen))
                || (state == OWN   && (take_seen || req_seen))
                || (state == GIVEN && !give_seen && !take_seen);

    wire hold_set = wake || !por_n;

    always_ff @(posedge osc_clk or posedge hold_set)
        if (hold_set) hold <= 1'b1;
        else          hold <= !quiet || pending;

    assign osc_en = por_n && (wake || hold);

    // -------------------------------------------------------------------------
    // Macro controls
    // -------------------------------------------------------------------------
    // Slot in half periods, E0 a rising edge: pre_b E0 to E4, rwl E1 to E3,
    // sae E2 to E3 (q taken at E3), d_b = not q E4 to E12, wwl_en E5 to E10.
    // Every edge of an output comes from one flop, as in the controller.
    logic        pre_rise, sae_rise, sae_fall, wwl_fall, arm_rise, arm_fall;
    logic [15:0] wwl_rise, d_rise, rwl_fall, q_slot;

    always_ff @(posedge osc_clk or negedge por_n)
        if (!por_n) begin
            pre_rise <= 1'b0;
            sae_rise <= 1'b0;
            wwl_rise <= 16'h0000;
            d_rise   <= 16'h0000;
            arm_rise <= 1'b0;
        end else begin
            if (start_row)                pre_rise <= 1'b1;
            else if (in_row && phase == 1) pre_rise <= 1'b0;

            if (in_row && phase == 0)      sae_rise <= 1'b1;
            else if (in_row && phase == 1) sae_rise <= 1'b0;

            if (in_row && phase == 1)      wwl_rise <= 16'h0001 << row;
            else if (in_row && phase == 4) wwl_rise <= 16'h0000;

            if (in_row && phase == 1)      d_rise <= ~q_slot;
            else if (in_row && phase == 5) d_rise <= 16'h0000;

            if ((state == ENTER) || (state == BURST && slot_end && !take_seen && !start_row))
                arm_rise <= 1'b1;
            else if (state == REARM && phase == ARM_DONE - 1)
                arm_rise <= 1'b0;
        end

    always_ff @(negedge osc_clk or negedge por_n)
        if (!por_n) begin
            rwl_fall <= 16'hffff;
            sae_fall <= 1'b0;
            wwl_fall <= 1'b0;
            q_slot   <= 16'h0000;
            arm_fall <= 1'b0;
        end else begin
            if (in_row && phase == 0)      rwl_fall <= ~(16'h0001 << row);
            else if (in_row && phase == 1) rwl_fall <= 16'hffff;

            if (in_row && phase == 0)      sae_fall <= 1'b1;
            else if (in_row && phase == 1) sae_fall <= 1'b0;

            if (in_row && phase == 1) q_slot <= q;

            if (in_row && phase == 2)      wwl_fall <= 1'b1;
            else if (in_row && phase == 5) wwl_fall <= 1'b0;

            if (state == REARM && phase == 0)             arm_fall <= 1'b1;
            else if (state == REARM && phase == ARM_DONE) arm_fall <= 1'b0;
        end

    assign pre_b  = pre_rise;
    assign sae    = sae_rise & sae_fall;
    assign rwl_b  = rwl_fall;
    assign wwl_en = wwl_rise & {16{wwl_fall}};
    assign d_b    = d_rise;
    assign arm    = arm_rise & arm_fall;

endmodule
