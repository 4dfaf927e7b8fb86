/* DELIBERATE TEST FAULT (scripts/write_arc_faults.tcl): ircap's own tables of ircap_io__tbuf_2, ircap_io__tbuf_4, ircap_io__tbuf_8 (tt, extracted) at a 2x2 table, with one fault of each kind planted on every driver (corner, delay/transition swap, index transposed, load unit, rise/fall swap, thresholds, time unit, timing_sense, value (no cause found)), 12 a driver, listed in arc_faults.txt */
/* ircap model set: combined (sky130A/libs.tech/combined/sky130.lib.spice) */
library ("ircap_arc_faults") {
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
                    values("0.2483396087, 0.7492558609", \
                        "0.4183516087, 0.9207858609");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.2247777333, 1.695623333", \
                        "0.3460769667, 1.818096667");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("140.4593, 2128.1071", \
                        "142.5168, 2128.086");
                }
                fall_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.079775, 0.08081", \
                        "0.68488, 0.68489");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.1029259667, 0.9538826667", \
                        "0.1231832333, 0.9862393333");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.0623818, 0.6934445", \
                        "0.0650353, 0.6934478");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("5.0, 200.0");
                    values("0.1404375, 2.1559568", \
                        "0.154854, 2.155985");
                }
                fall_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.1791685333, 0.6742493333", \
                        "0.3455409667, 0.8425976667");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
                cell_rise ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.5114025333, 4.828454333", \
                        "0.6301936667, 4.954213667");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("1.230022733, 12.64360417", \
                        "0.61890725, 7.993237333");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.6975779, 9.9086442", \
                        "0.7013815, 9.9085801");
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
                    values("0.2805417555, 0.56053836", \
                        "0.4502567555, 0.73079836");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.2105562333, 0.9428413333", \
                        "0.3451277667, 1.075536667");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("96.9079, 1073.0307", \
                        "99.9486, 1073.01");
                }
                fall_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.078382, 0.078625", \
                        "0.36057, 0.36062");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.07580346667, 0.4985667667", \
                        "0.08759293333, 0.5300673333");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.0505365, 0.3580088", \
                        "0.0524542, 0.3580706");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("5.0, 200.0");
                    values("0.0948187, 1.0872501", \
                        "0.1145638, 1.087241");
                }
                fall_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.1906193333, 0.4546450333", \
                        "0.3590599667, 0.6241136667");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
                cell_rise ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.3843577333, 2.403457333", \
                        "0.5239825667, 2.542435667");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.8618641633, 6.424721667", \
                        "0.41343635, 4.013622133");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.4727955, 5.0038818", \
                        "0.4755467, 5.0038889");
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
                    values("0.3720101817, 0.5608406657", \
                        "0.5403101817, 0.7295346657");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.2486255333, 0.6167971333", \
                        "0.3913282667, 0.7576976667");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("84.1452, 553.9703", \
                        "85.192, 553.9951");
                }
                fall_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.092944, 0.092953", \
                        "0.234781, 0.23487");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.06283246667, 0.2774745667", \
                        "0.06840653333, 0.3061318333");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.049991, 0.2090159", \
                        "0.0501557, 0.2090836");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("5.0, 200.0");
                    values("0.075243, 0.5618426", \
                        "0.093868, 0.5619471");
                }
                fall_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.2325090333, 0.3931846333", \
                        "0.4007637667, 0.5620568667");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
                cell_rise ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.3808566333, 1.468313333", \
                        "0.5383818667, 1.620227667");
                }
                cell_fall ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.6519356133, 3.252411667", \
                        "0.297184625, 1.984309333");
                }
                rise_transition ("ircap_del_2x2") {
                    index_1("0.02, 0.4");
                    index_2("0.005, 0.2");
                    values("0.4300805, 3.0626839", \
                        "0.4316429, 3.0629791");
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
