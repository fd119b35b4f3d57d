/* Liberty header for the wire tests, its thresholds unlike the kit's:
   40/60% input, 45/55% output, 30-70% rise and 25-75% fall slews, derate 0.5 */
library ("lean_trace_thresholds") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "ff");
    define(def_sim_opt,library,string);
    define(simulator,library,string);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        temperature : 25.000000000;
        slew_derate_from_library : 0.9000000000;
    }
    input_threshold_pct_fall : 60.000000000;
    input_threshold_pct_rise : 40.000000000;
    output_threshold_pct_fall : 55.000000000;
    output_threshold_pct_rise : 45.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 25.000000000;
    slew_lower_threshold_pct_rise : 30.000000000;
    slew_upper_threshold_pct_fall : 75.000000000;
    slew_upper_threshold_pct_rise : 70.000000000;

    cell ("sky130_fd_sc_hd__inv_1") {
        slew_derate_from_library : 0.8000000000;
        pin ("A") {
            capacitance : 2.3000000000;
            direction : "input";
            fall_capacitance : 2.2000000000;
            rise_capacitance : 2.4000000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                rise_capacitance : 9.0000000000;
            }
        }
    }
}
