/* ircap model set: combined (sky130A/libs.tech/combined/sky130.lib.spice) */
library ("ircap_arc_clean") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    bus_naming_style : "%s[%d]";
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_max_transition : 1.5000000000;
    default_leakage_power_density : 0.0000000000;
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    capacitive_load_unit(1.0, "pf");
    technology("cmos");
    voltage_map("VSS", 0.0);
    voltage_map("KAPWR", 1.8);
    voltage_map("LOWLVPWR", 1.8);
    voltage_map("VGND", 0.0);
    voltage_map("VNB", 0.0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    voltage_map("VPWRIN", 1.8);
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        voltage : 1.8000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0");
        index_2("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0");
    }
    lu_table_template ("ircap_del_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.0, 2.0");
        index_2("1.0, 2.0");
    }
    cell ("ircap_io__tbuf_2") {
        area : 224.0430;
        cell_footprint : "ircap_io__tbuf";
        cell_leakage_power : 0.0000000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.004143514671;
            clock : false;
            direction : "input";
            fall_capacitance : 0.003930323534;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.004356705809;
        }
        pin ("TE_B") {
            capacitance : 0.007949724956;
            clock : false;
            direction : "input";
            fall_capacitance : 0.007838635997;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.008060813914;
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.2;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            three_state : "(TE_B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.2247777333, 1.695623333", \
                        "0.3460769667, 1.818096667");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.2483396087, 0.7492558609", \
                        "0.4183516087, 0.9207858609");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.1404593, 2.1281071", \
                        "0.1425168, 2.128086");
                }
                fall_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.079775, 0.68488", \
                        "0.08081, 0.68489");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.1504367333, 1.610893333", \
                        "0.3039082667, 1.769940667");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.1791685333, 0.6742493333", \
                        "0.3455409667, 0.8425976667");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.1404375, 2.1559568", \
                        "0.154854, 2.155985");
                }
                fall_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.0623818, 0.6934445", \
                        "0.0650353, 0.6934478");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.3088431333, 2.965377333", \
                        "0.3762210667, 3.036133667");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.9461713333, 10.11488333", \
                        "0.8252096667, 9.991546667");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.454994, 6.2679499", \
                        "0.4514882, 6.267767");
                }
                fall_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("1.5123666, 21.416315", \
                        "1.5358734, 21.416295");
                }
            }
        }
    }
    cell ("ircap_io__tbuf_4") {
        area : 287.0730;
        cell_footprint : "ircap_io__tbuf";
        cell_leakage_power : 0.0000000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.004345038474;
            clock : false;
            direction : "input";
            fall_capacitance : 0.004060367972;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.004629708976;
        }
        pin ("TE_B") {
            capacitance : 0.01019073011;
            clock : false;
            direction : "input";
            fall_capacitance : 0.009986553886;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.01039490634;
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.2;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            three_state : "(TE_B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.2105562333, 0.9428413333", \
                        "0.3451277667, 1.075536667");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.2805417555, 0.56053836", \
                        "0.4502567555, 0.73079836");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.0969079, 1.0730307", \
                        "0.0999486, 1.07301");
                }
                fall_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.078382, 0.36057", \
                        "0.078625, 0.36062");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.1106996333, 0.8332232333", \
                        "0.2562109667, 0.9913896667");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.1906193333, 0.4546450333", \
                        "0.3590599667, 0.6241136667");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.0948187, 1.0872501", \
                        "0.1145638, 1.087241");
                }
                fall_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.0505365, 0.3580088", \
                        "0.0524542, 0.3580706");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.2404875333, 1.556622333", \
                        "0.3306715667, 1.642835667");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.6629724333, 5.139777333", \
                        "0.5512484667, 5.017027667");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.311332, 3.1716379", \
                        "0.3125902, 3.1715578");
                }
                fall_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.9932258, 10.693576", \
                        "1.0004307, 10.693587");
                }
            }
        }
    }
    cell ("ircap_io__tbuf_8") {
        area : 413.1330;
        cell_footprint : "ircap_io__tbuf";
        cell_leakage_power : 0.0000000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.004707149455;
            clock : false;
            direction : "input";
            fall_capacitance : 0.004377443478;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.005036855432;
        }
        pin ("TE_B") {
            capacitance : 0.0146791071;
            clock : false;
            direction : "input";
            fall_capacitance : 0.0143153129;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.01504290131;
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.2;
            max_transition : 1.5;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            three_state : "(TE_B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.2486255333, 0.6167971333", \
                        "0.3913282667, 0.7576976667");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.3720101817, 0.5608406657", \
                        "0.5403101817, 0.7295346657");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.0841452, 0.5539703", \
                        "0.085192, 0.5539951");
                }
                fall_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.092944, 0.234781", \
                        "0.092953, 0.23487");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.09196243333, 0.4531539333", \
                        "0.2307495667, 0.6084986667");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.2325090333, 0.3931846333", \
                        "0.4007637667, 0.5620568667");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.075243, 0.5618426", \
                        "0.093868, 0.5619471");
                }
                fall_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.049991, 0.2090159", \
                        "0.0501557, 0.2090836");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.2526793333, 1.036894333", \
                        "0.3682308667, 1.144208667");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.5014889333, 2.601929333", \
                        "0.3962461667, 2.480386667");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.289127, 1.9493595", \
                        "0.2904373, 1.9491745");
                }
                fall_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.715895, 5.2662011", \
                        "0.7210874, 5.266157");
                }
            }
        }
    }
}
