/* ---------------------------------------------------------------------------
 * leakage_cells.lib    Liberty excerpt for the leakage tests
 * --------------------------------------------------------------------------- */
library ("leakage_cells") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    default_cell_leakage_power : 0.5;
    nom_temperature : 100.0;
    nom_voltage : 1.95;
    operating_conditions ("leakage_cells") {
        voltage : 1.95;
        temperature : 100.0;
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 14.0;
            when : "A";
        }
        leakage_power () {
            value : 1.0;
            when : "!A";
        }
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__inv";
        cell_leakage_power : 7.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    /* a stray brace in a comment { must not count */
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.024;
        cell_leakage_power : 20.0;
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "(!RESET_B)";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        area : 17.5168;
        clock_gating_integrated_cell : "latch_posedge";
        cell_leakage_power : 1.25e1;
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        area : 3.7536;
        pin ("HI") {
            direction : "output";
            function : "1";
        }
    }
}
