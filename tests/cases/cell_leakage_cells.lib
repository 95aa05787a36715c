library ("sky130_fd_sc_hd__tt_025C_1v80") {
    leakage_power_unit : "1nW";
    cell ("sky130_fd_sc_hd__inv_1") {
        cell_leakage_power : 0.0053;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        cell_leakage_power : 0.0021;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0024;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
}
