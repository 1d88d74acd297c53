/* Small library header for the header reader's tests: 1 ns, 1 pF, thresholds 40/60 and 10/90. */
library ("cells_header_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.1000000000, 1.0000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "bent";
        values("0.0000000000, 0.0100000000, 0.0125000000", \
            "0.0000000000, 0.1000000000, 0.1250000000", \
            "0.0000000000, 1.0000000000, 1.2500000000");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 40.000000000;
    input_threshold_pct_rise : 60.000000000;
    output_threshold_pct_fall : 45.000000000;
    output_threshold_pct_rise : 55.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 10.000000000;
    slew_lower_threshold_pct_rise : 10.000000000;
    slew_upper_threshold_pct_fall :  90.00000000;
    slew_upper_threshold_pct_rise :  90.00000000;

    cell ("cells_case_inv") {
        area : 1.0;
    }
}
