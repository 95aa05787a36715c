// =============================================================================
// sr_cosim.sv    escram_logic through one self-refresh, for d_cosim
// =============================================================================
`timescale 1ns/1ps

module escram_sr_cosim (
    input  logic [18:0] sense,      // {clk_in, osc_clk, mon_req, q}
    output logic [31:0] rows,       // {wwl_en, rwl_b}
    output logic [17:0] columns,    // {d_b, pre_b, sae}
    output logic [14:0] status      // {errors, done, pull, mark, vref_en, arm, osc_en}
);

    localparam int RESET_CYCLES  = 2;
    localparam int SETTLE_CYCLES = 20;      // parked after the burst, whose tail is counted in its energy
    localparam int WAIT_CYCLES   = 200;     // a burst of 16 four-cycle slots is 64 cycles
    localparam int ROWS          = 16;

    logic        run = 1'b1;
    logic        rst_n = 1'b0, ctrl_on = 1'b1, por_n = 1'b1;
    logic        stop_req = 1'b1;
    logic        stop_ack, ready;
    logic [15:0] rdata, wwl_en, rwl_b, d_b, wwl_last = 16'h0000;
    logic        pre_b, sae, osc_en, arm, vref_en;
    logic        mark = 1'b0, pull = 1'b0, done = 1'b0;
    logic [8:0]  errors = 9'd0;
    logic [15:0] wrong;
    int          rows_checked = 0;

    // Every event here follows an input. The 20 MHz clock comes from a
    // source in the deck, whose edges are breakpoints of the analog steps;
    // a delay inside the logic would end between two steps, and d_cosim
    // would then cut back a step that it has already run forward.
    wire         clk_in  = sense[18];
    wire         clk     = clk_in & run;
    wire         osc_clk = sense[17];
    wire         mon_req = sense[16];
    wire  [15:0] q       = sense[15:0];

    escram_logic dut (
        .clk, .rst_n, .ctrl_on, .stop_req, .stop_ack, .req(1'b0), .we(1'b0), .addr(4'd0), .wdata(16'd0),
        .ready, .rdata, .por_n, .osc_clk, .osc_en, .arm, .mon_req, .vref_en,
        .wwl_en, .rwl_b, .d_b, .pre_b, .sae, .q);

    assign rows    = {wwl_en, rwl_b};
    assign columns = {d_b, pre_b, sae};
    assign status  = {errors, done, pull, mark, vref_en, arm, osc_en};

    function automatic logic [15:0] checkerboard(input int row);
        return row % 2 ? 16'h5555 : 16'haaaa;
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(negedge clk_in);
    endtask

    task automatic await_stop_ack();
        int waited = 0;
        while (stop_ack !== 1'b1) begin
            if (waited == WAIT_CYCLES) begin
                $display("sr_cosim: stop_ack not raised within %0d cycles", WAIT_CYCLES);
                forever @(negedge clk_in);
            end
            @(negedge clk_in) waited++;
        end
    endtask

    // The sequencer parked between bursts, its oscillator stopped
    task automatic await_parked();
        wait (dut.owner && !osc_en);
    endtask

    // mark toggles at each boundary that the deck measures
    initial begin

        // burst after reset, then the hand-over that stop_req asks for at once;
        // por_n falls at 0 so that the always-on flops' asynchronous resets act
        por_n = 1'b0;
        cycles(RESET_CYCLES);
        {por_n, rst_n} = 2'b11;
        await_stop_ack();
        run = 1'b0;
        mark = ~mark;                                   // handed over

        // controller switched off, so held in reset until it is powered again
        {ctrl_on, rst_n} = 2'b00;
        await_parked();

        // The deck pulls the replica below its trip until the monitor asks,
        // standing in for the period's slow approach.
        pull = 1'b1;
        wait (mon_req);
        pull = 1'b0;
        mark = ~mark;                                   // tripped
        wait (osc_en);
        await_parked();
        mark = ~mark;                                   // burst over
        cycles(SETTLE_CYCLES);
        mark = ~mark;                                   // settled

        // controller powered and released: it takes the macro back and runs
        // its burst, which reads every row and writes it back
        ctrl_on = 1'b1;
        cycles(RESET_CYCLES);
        rst_n = 1'b1;
        stop_req = 1'b0;
        run = 1'b1;
        wait (!dut.owner);
        rows_checked = 0;
        wait (rows_checked == ROWS);
        @(negedge clk_in) run = 1'b0;
        done = 1'b1;
    end

    // Every row's write-back, in self-refresh and in the controller's burst
    // after the exit, must write the checkerboard, so it must have read it.
    // d_b holds the row's data until after wwl_en falls.
    always @(wwl_en) begin
        for (int row = 0; row < ROWS; row++)
            if (wwl_last[row] && !wwl_en[row]) begin
                wrong = ~d_b ^ checkerboard(row);
                if (wrong !== 16'h0000) begin
                    $display("sr_cosim: row %0d written back as %h, stored %h", row, ~d_b, checkerboard(row));
                    errors = errors + ($isunknown(wrong) ? 16 : $countones(wrong));
                end
                rows_checked++;
            end
        wwl_last = wwl_en;
    end

endmodule
