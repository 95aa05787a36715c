// =============================================================================
// escram_monitor_model.sv    retention monitor, behavioural
// =============================================================================
`timescale 1ns / 1ps

module escram_monitor_model (
    input  logic arm,
    output logic req
);

    localparam real ARM_MIN_NS = 25.0;

    real period_ns;
    int  failures = 0;
    int  arms = 0;
    real arm_rose_at = 0.0;
    real trip_at = 1.0e30;         // each arm moves the trip that an earlier one set up

    initial begin
        if (!$value$plusargs("monitor_period_ns=%f", period_ns))
            $fatal(1, "escram_monitor_model: give the period as +monitor_period_ns=NS");
        if (period_ns <= 0.0)
            $fatal(1, "escram_monitor_model: period of %g ns", period_ns);
    end

    // Tripped from power-up, since the replicas start discharged
    initial req = 1'b1;

    always @(posedge arm) begin
        arm_rose_at = $realtime;
        arms++;
        trip_at = 1.0e30;
        req = 1'b0;
    end

    // the fall from unknown at power-up is no arm
    always @(negedge arm) if (arms > 0) begin
        if ($realtime - arm_rose_at < ARM_MIN_NS - 1e-3) begin
            failures++;
            $display("FAIL arm high for %.2f ns, under %.0f ns, at %0t", $realtime - arm_rose_at, ARM_MIN_NS,
                     $realtime);
        end
        trip_at = $realtime + period_ns;
        fork
            begin
                #(period_ns);
                if ($realtime >= trip_at - 1e-3 && arm === 1'b0) req = 1'b1;
            end
        join_none
    end

endmodule
