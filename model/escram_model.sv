// =============================================================================
// escram_model.sv    real-number model of the Escram macro
// =============================================================================
`timescale 1ns/1ps

module escram_model (
    input  logic [15:0] wwl_en,   // row r's write wordline enable
    input  logic [15:0] rwl_b,    // row r's read wordline, active low
    input  logic [15:0] d_b,      // column c's write data, wbl = not d_b
    input  logic        pre_b,    // precharge while low
    input  logic        sae,      // sense enable, q taken at its rise
    output logic [15:0] q         // column c's latched read data, 1 = stored 1
);

    localparam int  ROWS        = 16;
    localparam int  COLUMNS     = 16;
    localparam int  MAX_POINTS  = 64;
    localparam real MAX_DV      = 1.0e-3;   // largest node change in one leak step, V
    localparam int  MAX_STEPS   = 100000;   // leak steps in one advance

    // -------------------------------------------------------------------------
    // Characterised parameters, SI units in the file
    // -------------------------------------------------------------------------
    real   c_sn;                  // storage-node capacitance, F
    real   v_write1, v_write0;    // written levels after kickback, V
    real   v_read1;               // lowest level that still reads as 1 within t_rs, V
    real   t_rs_ns;               // rwl rise to sae rise of the fast read
    real   t_latch_ns;            // sae rise to q
    real   t_wwl_fall_ns;         // wwl_en fall to the write device off
    real   t_precharge_ns;        // pre_b low until rbl is back at vdd
    real   t_float_ns;            // floating rbl with no selected 1 falls past vref
    int    leak_points [2];       // leak curves with wbl low [0] and wbl high [1]
    real   leak_v [2][MAX_POINTS];   // node voltage, V, rising
    real   leak_i [2][MAX_POINTS];   // current out of the node, A
    real   leak_scale = 1.0;
    bit    loaded = 0;

    localparam int MAX_ENTRIES = 4 * MAX_POINTS + 32;
    string file_names  [MAX_ENTRIES];
    real   file_values [MAX_ENTRIES];
    int    file_entries = 0;
    string file_path;

    function automatic real parameter_value(string name);
        for (int k = 0; k < file_entries; k++)
            if (file_names[k] == name)
                return file_values[k];
        $fatal(1, "escram_model: %s has no parameter %s", file_path, name);
        return 0.0;
    endfunction

    initial begin : load_parameters
        int    fd, count, line_number;
        string line, name, extra;
        real   value;

        if (!$value$plusargs("escram_params=%s", file_path))
            $fatal(1, "escram_model: give the parameter file as +escram_params=PATH");
        fd = $fopen(file_path, "r");
        if (fd == 0)
            $fatal(1, "escram_model: can't open %s", file_path);
        line_number = 0;
        while ($fgets(line, fd)) begin
            line_number++;
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count <= 0 || name.substr(0, 0) == "#")
                continue;
            if (count != 2)
                $fatal(1, "escram_model: %s, line %0d is not 'name value': %s", file_path, line_number, line);
            if (file_entries == MAX_ENTRIES)
                $fatal(1, "escram_model: %s holds more than %0d parameters", file_path, MAX_ENTRIES);
            file_names[file_entries]  = name;
            file_values[file_entries] = value;
            file_entries++;
        end
        $fclose(fd);

        c_sn           = parameter_value("c_sn");
        v_write1       = parameter_value("v_write1");
        v_write0       = parameter_value("v_write0");
        v_read1        = parameter_value("v_read1");
        t_rs_ns        = parameter_value("t_rs") * 1e9;
        t_latch_ns     = parameter_value("t_latch") * 1e9;
        t_wwl_fall_ns  = parameter_value("t_wwl_fall") * 1e9;
        t_precharge_ns = parameter_value("t_precharge") * 1e9;
        t_float_ns     = parameter_value("t_float") * 1e9;
        for (int high = 0; high < 2; high++) begin
            string prefix;
            prefix = high ? "leak_high" : "leak";
            leak_points[high] = int'(parameter_value({prefix, "_points"}));
            if (leak_points[high] < 2 || leak_points[high] > MAX_POINTS)
                $fatal(1, "escram_model: %0d %s points, not 2 to %0d", leak_points[high], prefix, MAX_POINTS);
            for (int k = 0; k < leak_points[high]; k++) begin
                leak_v[high][k] = parameter_value($sformatf("%s_v_%0d", prefix, k));
                leak_i[high][k] = parameter_value($sformatf("%s_i_%0d", prefix, k));
                if (k > 0 && leak_v[high][k] <= leak_v[high][k - 1])
                    $fatal(1, "escram_model: %s_v_%0d does not rise", prefix, k);
            end
        end
        if (c_sn <= 0.0)
            $fatal(1, "escram_model: c_sn of %g F", c_sn);

        if ($value$plusargs("escram_leak_scale=%f", leak_scale) && leak_scale < 0.0)
            $fatal(1, "escram_model: leak scale %g is negative", leak_scale);
        loaded = 1;
    end

    // -------------------------------------------------------------------------
    // Storage nodes
    // -------------------------------------------------------------------------
    // Each node is brought up to date only when it is written, sensed or
    // probed, and when its column's wbl changes level, integrating
    // dV/dt = -I_leak(V) / C_sn from its last update in steps that move it at
    // most MAX_DV, on the leak curve of the wbl level in force since then.
    real                sn    [ROWS][COLUMNS];
    realtime            sn_at [ROWS][COLUMNS];
    logic [ROWS-1:0]    wwl_on;               // write device on
    logic [COLUMNS-1:0] wbl_high = '0;        // wbl level since the column's nodes were last updated

    initial
        for (int r = 0; r < ROWS; r++)
            for (int c = 0; c < COLUMNS; c++) begin
                sn[r][c]    = 0.0;
                sn_at[r][c] = 0.0;
            end

    // Leak current, linear between the characterised points and held at the ends
    function automatic real leak(real v, bit high);
        if (v <= leak_v[high][0])
            return leak_i[high][0];
        for (int k = 1; k < leak_points[high]; k++)
            if (v <= leak_v[high][k])
                return leak_i[high][k - 1] + (leak_i[high][k] - leak_i[high][k - 1]) * (v - leak_v[high][k - 1])
                       / (leak_v[high][k] - leak_v[high][k - 1]);
        return leak_i[high][leak_points[high] - 1];
    endfunction

    function automatic real held(real v, real seconds, bit high);
        real rate, step;
        for (int k = 0; k < MAX_STEPS && seconds > 0.0; k++) begin
            rate = -leak(v, high) * leak_scale / c_sn;
            step = (rate * seconds > MAX_DV || rate * seconds < -MAX_DV) ? MAX_DV / (rate > 0.0 ? rate : -rate) : seconds;
            v = v + rate * step;
            seconds = seconds - step;
        end
        if (seconds > 0.0)
            $fatal(1, "escram_model: a storage node took over %0d leak steps", MAX_STEPS);
        return v;
    endfunction

    function automatic real node(int r, int c);
        if (loaded && wwl_on[r] !== 1'b1 && $realtime > sn_at[r][c])
            sn[r][c] = held(sn[r][c], ($realtime - sn_at[r][c]) * 1e-9, wbl_high[c]);
        sn_at[r][c] = $realtime;
        return sn[r][c];
    endfunction

    // a column's nodes leak on the old level up to the change, the new one after
    always @(d_b)
        for (int c = 0; c < COLUMNS; c++)
            if ((d_b[c] === 1'b0) != wbl_high[c]) begin
                for (int r = 0; r < ROWS; r++)
                    void'(node(r, c));
                wbl_high[c] = d_b[c] === 1'b0;
            end

    // -------------------------------------------------------------------------
    // Write
    // -------------------------------------------------------------------------
    // wwl_on[r] follows wwl_en[r] up at once and down only after the wwl fall
    // delay, and a pulse back up inside the delay cancels the fall.
    for (genvar r = 0; r < ROWS; r++) begin : row
        assign #(0, t_wwl_fall_ns) wwl_on[r] = loaded && wwl_en[r] === 1'b1;
    end

    always @(wwl_on or d_b)
        for (int r = 0; r < ROWS; r++)
            if (wwl_on[r] === 1'b1)
                for (int c = 0; c < COLUMNS; c++) begin
                    sn[r][c]    = d_b[c] ? v_write0 : v_write1;
                    sn_at[r][c] = $realtime;
                end

    // -------------------------------------------------------------------------
    // Read bitlines
    // -------------------------------------------------------------------------
    // rbl_high[c] is 1 while column c's rbl sits at vdd. Delayed copies of the
    // controls time the three rules: precharged after pre_b has been low for
    // t_precharge, discharged by a selected 1 that has been selected on a
    // floating rbl for t_rs, discharged by leakage after floating for t_float.
    logic [COLUMNS-1:0] rbl_high;
    logic               precharged, floated;
    logic [ROWS-1:0]    sensed;
    realtime            float_from;
    realtime            selected_from [ROWS];

    initial rbl_high = '0;

    assign #(t_precharge_ns, 0) precharged = loaded && pre_b === 1'b0;
    assign #(t_float_ns, 0)     floated    = loaded && pre_b === 1'b1;

    for (genvar r = 0; r < ROWS; r++) begin : read_row
        assign #(t_rs_ns, 0) sensed[r] = loaded && rwl_b[r] === 1'b0 && pre_b === 1'b1;
        always @(negedge rwl_b[r]) selected_from[r] = $realtime;
        always @(posedge sensed[r]) discharge(r);
    end

    always @(posedge pre_b) float_from = $realtime;

    always @(posedge precharged) rbl_high = '1;
    always @(posedge floated)    rbl_high = '0;

    function automatic void discharge(int r);
        for (int c = 0; c < COLUMNS; c++)
            if (node(r, c) > v_read1)
                rbl_high[c] = 1'b0;
    endfunction

    // -------------------------------------------------------------------------
    // Sense
    // -------------------------------------------------------------------------
    // A sae that lands exactly t_rs after rwl or t_float after pre_b meets the
    // delayed copies in the same time step, so those rules are checked again
    // here whatever the order of the events. The check waits 1 ps, so that a
    // sae raised on the very edge that raises rwl sees selected_from updated.
    initial q = '0;

    always @(posedge sae) begin
        #0.001;
        if (pre_b === 1'b1) begin
            if ($realtime - float_from >= t_float_ns)
                rbl_high = '0;
            for (int r = 0; r < ROWS; r++)
                if (rwl_b[r] === 1'b0 && $realtime - (selected_from[r] > float_from ? selected_from[r] : float_from) >= t_rs_ns)
                    discharge(r);
        end
        for (int c = 0; c < COLUMNS; c++)
            q[c] <= #(t_latch_ns) ~rbl_high[c];
    end

endmodule
