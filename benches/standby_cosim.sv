// =============================================================================
// standby_cosim.sv    refresh controller and its sequencer for d_cosim
// =============================================================================
`timescale 1ns/1ps

module escram_standby_cosim #(
    parameter bit STOP_CYCLE = 1'b0     // 1: a whole clock-stop cycle, outside CI
) (
    input  logic [15:0] q,
    output logic [31:0] rows,       // {wwl_en, rwl_b}
    output logic [18:0] columns     // {d_b, pre_b, sae, mark}
);

    localparam real HALF_NS     = 25.0;     // 20 MHz
    localparam real RESET_NS    = 100.0;
    localparam real STOPPED_NS  = 10000.0;  // clock stopped before the restart
    localparam int  WAIT_CYCLES = 200;      // a burst of 16 four-cycle slots is 64 cycles

    logic        clk = 1'b0, run = 1'b1;
    logic        rst_n = 1'b0, stop_req = 1'b0, req = 1'b0;
    logic        stop_ack, ready, mark = 1'b0;
    logic        give, take;
    logic [15:0] rdata, wwl_en, rwl_b, d_b;
    logic        pre_b, sae;

    escram_ctrl controller (
        .clk, .rst_n, .stop_req, .stop_ack, .req, .we(1'b0), .addr(4'd0), .wdata(16'd0),
        .ready, .rdata, .wwl_en, .rwl_b, .d_b, .pre_b, .sae, .q,
        .give, .take, .took(give), .given(take));      // no sequencer: each request answers itself

    assign rows    = {wwl_en, rwl_b};
    assign columns = {d_b, pre_b, sae, mark};

    // Clock, stopped low while run is low
    always begin
        #(HALF_NS) clk = run ? ~clk : 1'b0;
    end

    // The conditions that the sequence waits for
    typedef enum {READY, NOT_READY, STOP_ACK, BURST_DONE, IDLE} event_t;

    function automatic logic holds(event_t which);
        case (which)
            READY:      return ready;
            NOT_READY:  return !ready;
            STOP_ACK:   return stop_ack;
            BURST_DONE: return controller.burst_done;   // the last slot of a burst has begun
            IDLE:       return !controller.busy;        // no slot under way
            default:    return 1'b0;
        endcase
    endfunction

    // Wait on falling edges until which holds, at most WAIT_CYCLES cycles; on a
    // time-out the sequence stops, so the deck misses its marks and fails.
    task automatic await(input event_t which);
        int waited = 0;
        while (!holds(which)) begin
            if (waited == WAIT_CYCLES) begin
                $display("standby_cosim: %s not reached within %0d cycles", which.name(), WAIT_CYCLES);
                forever #1000;
            end
            @(negedge clk) waited++;
        end
    endtask

    // mark toggles at each boundary that the deck measures
    initial begin
        if (!STOP_CYCLE) begin

            // burst after reset, then the stop that it allows at once
            stop_req = 1'b1;
            #(RESET_NS) rst_n = 1'b1;
            mark = ~mark;                               // release
            await(STOP_ACK);
            @(negedge clk) run = 1'b0;
            mark = ~mark;                               // clock_stopped

        end else begin

            // reset; the read of row 0 waits for the burst that follows reset,
            // and clears the finished burst, so the stop must run one of its own
            #(RESET_NS) rst_n = 1'b1;
            @(negedge clk) req = 1'b1;
            await(READY);
            @(negedge clk) req = 1'b0;
            await(NOT_READY);

            // burst before the stop
            @(negedge clk) stop_req = 1'b1;
            mark = ~mark;                               // stop_request
            await(STOP_ACK);
            @(negedge clk) run = 1'b0;
            mark = ~mark;                               // clock_stopped

            // burst after the restart, to the end of its last slot
            #(STOPPED_NS) run = 1'b1;
            stop_req = 1'b0;
            mark = ~mark;                               // restart
            @(negedge clk);
            @(negedge clk);                             // the first slot edge clears burst_done
            await(BURST_DONE);
            await(IDLE);
            mark = ~mark;                               // burst_end
        end
    end

endmodule
