/* Written by etlow lib --supply near. */
library ("etlow_tt_025C_0v80") {
    technology (cmos);
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_voltage : 0.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_0v80") {
        process : 1;
        voltage : 0.8;
        temperature : 25;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "tt_025C_0v80";
    voltage_map ("VPWR", 0.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 0.8);
    voltage_map ("VNB", 0);
    default_max_transition : 1.6;
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.069, 0.1165, 0.1968, 0.3323, 0.5611, 0.9475, 1.6");
        index_2 ("0, 0.5, 1");
        values ( \
            "0, 0.0575, 0.115", \
            "0, 0.0970833, 0.194167", \
            "0, 0.164, 0.328", \
            "0, 0.276917, 0.553833", \
            "0, 0.467583, 0.935167", \
            "0, 0.789583, 1.57917", \
            "0, 1.33333, 2.66667");
    }
    lu_table_template ("delay_template_10x9") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("delay_template_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("delay_template_8x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("delay_template_9x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("etlow_inv_1") {
        area : 5.0048;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00598878;
            rise_capacitance : 0.00598931;
            fall_capacitance : 0.00598824;
            max_transition : 1.6;
        }
        pin ("Y") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A)";
            max_capacitance : 0.02;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_10x9") {
                    index_1 ("0.069, 0.1165, 0.1968, 0.3323, 0.4467, 0.5611, 0.7543, 0.9475, 1.274, 1.6");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.002436, 0.003162, 0.004505, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.149346, 0.168598, 0.202097, 0.231682, 0.260492, 0.31265, 0.364082, 0.551353, 0.894874", \
                        "0.178826, 0.197982, 0.231541, 0.261265, 0.290235, 0.342655, 0.394178, 0.581783, 0.925576", \
                        "0.230163, 0.24901, 0.282352, 0.312063, 0.341109, 0.393733, 0.44548, 0.633372, 0.977602", \
                        "0.318933, 0.33715, 0.369835, 0.399268, 0.428179, 0.480781, 0.532629, 0.720998, 1.0656", \
                        "0.395053, 0.41269, 0.444734, 0.473821, 0.502533, 0.554951, 0.606725, 0.79524, 1.13998", \
                        "0.471873, 0.488922, 0.520267, 0.548956, 0.577422, 0.629565, 0.681224, 0.869667, 1.21458", \
                        "0.595506, 0.617077, 0.648852, 0.676831, 0.704806, 0.756358, 0.807694, 0.995735, 1.3407", \
                        "0.711777, 0.738003, 0.776902, 0.805653, 0.833074, 0.883984, 0.93489, 1.12229, 1.46704", \
                        "0.896473, 0.930501, 0.98081, 1.01831, 1.05027, 1.10095, 1.15106, 1.33704, 1.68113", \
                        "1.06937, 1.11122, 1.17288, 1.21867, 1.25758, 1.31766, 1.36807, 1.55235, 1.89543");
                }
                cell_fall ("delay_template_10x9") {
                    index_1 ("0.069, 0.1165, 0.1968, 0.3323, 0.4467, 0.5611, 0.7543, 0.9475, 1.274, 1.6");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.002436, 0.003162, 0.004505, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.154343, 0.169823, 0.196485, 0.220079, 0.243195, 0.285333, 0.327053, 0.479916, 0.762179", \
                        "0.1835, 0.199236, 0.226383, 0.250327, 0.27371, 0.316192, 0.358154, 0.511509, 0.79342", \
                        "0.234351, 0.250165, 0.277649, 0.301921, 0.325586, 0.368479, 0.41074, 0.564753, 0.847351", \
                        "0.322249, 0.337922, 0.365472, 0.389945, 0.413842, 0.457133, 0.499727, 0.654531, 0.937899", \
                        "0.397474, 0.412982, 0.440421, 0.46491, 0.488878, 0.532342, 0.575108, 0.73039, 1.01424", \
                        "0.47324, 0.488567, 0.515839, 0.540285, 0.564257, 0.607804, 0.650677, 0.80632, 1.09055", \
                        "0.597339, 0.61579, 0.643944, 0.668242, 0.692155, 0.735718, 0.778669, 0.934699, 1.21947", \
                        "0.715189, 0.737353, 0.771035, 0.796794, 0.820602, 0.864087, 0.907046, 1.06328, 1.34839", \
                        "0.904378, 0.932596, 0.975374, 1.00813, 1.03657, 1.08179, 1.12465, 1.28095, 1.56647", \
                        "1.08382, 1.11799, 1.16965, 1.20908, 1.2432, 1.29698, 1.34253, 1.49868, 1.7844");
                }
                rise_transition ("delay_template_10x9") {
                    index_1 ("0.069, 0.1165, 0.1968, 0.3323, 0.4467, 0.5611, 0.7543, 0.9475, 1.274, 1.6");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.002436, 0.003162, 0.004505, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0999159, 0.125372, 0.172451, 0.21598, 0.259506, 0.340021, 0.420536, 0.718031, 1.26899", \
                        "0.0999072, 0.125375, 0.172447, 0.215981, 0.259506, 0.340022, 0.420543, 0.718018, 1.26899", \
                        "0.0998971, 0.125362, 0.172442, 0.215976, 0.259501, 0.340017, 0.420521, 0.718021, 1.26898", \
                        "0.0998823, 0.125357, 0.172427, 0.215956, 0.259491, 0.340002, 0.420532, 0.718014, 1.26898", \
                        "0.10533, 0.12758, 0.172435, 0.215951, 0.25948, 0.339999, 0.420522, 0.718007, 1.26897", \
                        "0.116201, 0.135634, 0.176243, 0.216832, 0.259493, 0.339989, 0.420525, 0.718012, 1.26894", \
                        "0.143107, 0.157794, 0.191701, 0.227573, 0.265985, 0.341279, 0.420521, 0.717962, 1.26899", \
                        "0.178261, 0.188171, 0.215429, 0.246491, 0.28089, 0.350346, 0.424515, 0.717985, 1.26894", \
                        "0.240286, 0.251653, 0.269528, 0.292326, 0.319993, 0.379276, 0.445348, 0.719615, 1.26892", \
                        "0.302803, 0.315929, 0.336058, 0.351558, 0.372391, 0.421423, 0.479384, 0.732422, 1.26886");
                }
                fall_transition ("delay_template_10x9") {
                    index_1 ("0.069, 0.1165, 0.1968, 0.3323, 0.4467, 0.5611, 0.7543, 0.9475, 1.274, 1.6");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.002436, 0.003162, 0.004505, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0697775, 0.0867067, 0.118003, 0.146946, 0.175886, 0.229419, 0.282946, 0.480738, 0.84707", \
                        "0.0697862, 0.0867116, 0.118008, 0.14695, 0.175889, 0.229413, 0.282956, 0.480752, 0.847087", \
                        "0.0697974, 0.0867141, 0.118014, 0.146954, 0.175896, 0.229426, 0.282952, 0.480749, 0.847072", \
                        "0.0698116, 0.0867218, 0.118039, 0.146969, 0.1759, 0.229435, 0.282972, 0.480759, 0.847081", \
                        "0.0709334, 0.086757, 0.118024, 0.146986, 0.175924, 0.22945, 0.282983, 0.480764, 0.847083", \
                        "0.0765513, 0.0905244, 0.118852, 0.146991, 0.17591, 0.229434, 0.282989, 0.480783, 0.847111", \
                        "0.0932665, 0.103971, 0.127753, 0.152318, 0.178419, 0.229545, 0.283007, 0.480784, 0.847119", \
                        "0.113789, 0.124181, 0.143381, 0.164622, 0.187847, 0.234595, 0.284492, 0.480797, 0.847102", \
                        "0.147649, 0.160408, 0.180442, 0.196413, 0.214976, 0.254368, 0.298147, 0.481268, 0.847152", \
                        "0.181653, 0.196421, 0.219291, 0.237135, 0.252571, 0.28468, 0.322541, 0.489392, 0.84719");
                }
            }
        }
    }
    cell ("etlow_buf_1") {
        area : 8.7584;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00598878;
            rise_capacitance : 0.00598931;
            fall_capacitance : 0.00598824;
            max_transition : 1.6;
        }
        pin ("X") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(A)";
            max_capacitance : 0.02;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.069, 0.1165, 0.1968, 0.3323, 0.5611, 0.9475, 1.6");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.559599, 0.581258, 0.617767, 0.67984, 0.787242, 0.977418, 1.3222", \
                        "0.590498, 0.612175, 0.64873, 0.710609, 0.817962, 1.00838, 1.35354", \
                        "0.642844, 0.664507, 0.701054, 0.762937, 0.870063, 1.0606, 1.40617", \
                        "0.731564, 0.753215, 0.789744, 0.851503, 0.958447, 1.14872, 1.4946", \
                        "0.882274, 0.903839, 0.940211, 1.00169, 1.10825, 1.29823, 1.64416", \
                        "1.13816, 1.15952, 1.19558, 1.2566, 1.3627, 1.55243, 1.89837", \
                        "1.57293, 1.59409, 1.62984, 1.69052, 1.79619, 1.98563, 2.33166");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.069, 0.1165, 0.1968, 0.3323, 0.5611, 0.9475, 1.6");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.703735, 0.725956, 0.761973, 0.819832, 0.913896, 1.07316, 1.35762", \
                        "0.733733, 0.755957, 0.791986, 0.849802, 0.943915, 1.10365, 1.38816", \
                        "0.784745, 0.806931, 0.842896, 0.90063, 0.994902, 1.15478, 1.43963", \
                        "0.871535, 0.893578, 0.92929, 0.986716, 1.08095, 1.24131, 1.52654", \
                        "1.01928, 1.04102, 1.07627, 1.13325, 1.22734, 1.38817, 1.67445", \
                        "1.2712, 1.29254, 1.32738, 1.38412, 1.47826, 1.6395, 1.92675", \
                        "1.7029, 1.72399, 1.75867, 1.8154, 1.90968, 2.07123, 2.35921");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.069, 0.1165, 0.1968, 0.3323, 0.5611, 0.9475, 1.6");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.133631, 0.156687, 0.200297, 0.283046, 0.439986, 0.734737, 1.28456", \
                        "0.133645, 0.156702, 0.200303, 0.283054, 0.439995, 0.734744, 1.28454", \
                        "0.133614, 0.156702, 0.200295, 0.283059, 0.440005, 0.734709, 1.28459", \
                        "0.133635, 0.156664, 0.200265, 0.283064, 0.440006, 0.73472, 1.28455", \
                        "0.133666, 0.156681, 0.200312, 0.283089, 0.440028, 0.734731, 1.28453", \
                        "0.133785, 0.156881, 0.200492, 0.283265, 0.440079, 0.734712, 1.28448", \
                        "0.133997, 0.157277, 0.200826, 0.283463, 0.440128, 0.734709, 1.28445");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.069, 0.1165, 0.1968, 0.3323, 0.5611, 0.9475, 1.6");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.121484, 0.138325, 0.16883, 0.224652, 0.327557, 0.519608, 0.880911", \
                        "0.121522, 0.138338, 0.16889, 0.224652, 0.327521, 0.519563, 0.88088", \
                        "0.121509, 0.138364, 0.168926, 0.224699, 0.327532, 0.519544, 0.880846", \
                        "0.12165, 0.138425, 0.16905, 0.224893, 0.327723, 0.519611, 0.880849", \
                        "0.121747, 0.13857, 0.169363, 0.225301, 0.328027, 0.519763, 0.880921", \
                        "0.122134, 0.139164, 0.169988, 0.22601, 0.328622, 0.52006, 0.880985", \
                        "0.122824, 0.140027, 0.170962, 0.226941, 0.329297, 0.520404, 0.88109");
                }
            }
        }
    }
    cell ("etlow_nand2_1") {
        area : 11.2608;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00598878;
            rise_capacitance : 0.00598931;
            fall_capacitance : 0.00598824;
            max_transition : 1.6;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00575165;
            rise_capacitance : 0.00583869;
            fall_capacitance : 0.00566461;
            max_transition : 1.6;
        }
        pin ("Y") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!(A&B))";
            max_capacitance : 0.02;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_9x7") {
                    index_1 ("0.069, 0.1165, 0.1968, 0.3323, 0.5611, 0.7543, 0.9475, 1.274, 1.6");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.232224, 0.254375, 0.293538, 0.362035, 0.482345, 0.697182, 1.08779", \
                        "0.25909, 0.281179, 0.320497, 0.389643, 0.510976, 0.726788, 1.11835", \
                        "0.307279, 0.329042, 0.368071, 0.43731, 0.559549, 0.776492, 1.1692", \
                        "0.392193, 0.413418, 0.451726, 0.520368, 0.642711, 0.860843, 1.25495", \
                        "0.540044, 0.560492, 0.597696, 0.665026, 0.786427, 1.00478, 1.40009", \
                        "0.667154, 0.686967, 0.723299, 0.789532, 0.909908, 1.12777, 1.52352", \
                        "0.795467, 0.814711, 0.85018, 0.91537, 1.03463, 1.25171, 1.64742", \
                        "1.00315, 1.02767, 1.06654, 1.13002, 1.24742, 1.4629, 1.85788", \
                        "1.19837, 1.22819, 1.27565, 1.34602, 1.46154, 1.67531, 2.06912");
                }
                cell_fall ("delay_template_9x7") {
                    index_1 ("0.069, 0.1165, 0.1968, 0.3323, 0.5611, 0.7543, 0.9475, 1.274, 1.6");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.236813, 0.253563, 0.283353, 0.336684, 0.433368, 0.610293, 0.937137", \
                        "0.260488, 0.277604, 0.307934, 0.361892, 0.459145, 0.636379, 0.962991", \
                        "0.304849, 0.322268, 0.353129, 0.407826, 0.505872, 0.68382, 1.01068", \
                        "0.383786, 0.401336, 0.432564, 0.487948, 0.586911, 0.765791, 1.0935", \
                        "0.52126, 0.538706, 0.569971, 0.625742, 0.725517, 0.905438, 1.23418", \
                        "0.639421, 0.656563, 0.687607, 0.743342, 0.843387, 1.02384, 1.35322", \
                        "0.755163, 0.774612, 0.806252, 0.8617, 0.961775, 1.14255, 1.47238", \
                        "0.93918, 0.962947, 1.00197, 1.06315, 1.16275, 1.34368, 1.67403", \
                        "1.11287, 1.14085, 1.18658, 1.2579, 1.36433, 1.54509, 1.87566");
                }
                rise_transition ("delay_template_9x7") {
                    index_1 ("0.069, 0.1165, 0.1968, 0.3323, 0.5611, 0.7543, 0.9475, 1.274, 1.6");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.175721, 0.203754, 0.255577, 0.351419, 0.528698, 0.856202, 1.46277", \
                        "0.175723, 0.203743, 0.255583, 0.351409, 0.528693, 0.856198, 1.46278", \
                        "0.175707, 0.203748, 0.255584, 0.351409, 0.528694, 0.856195, 1.46276", \
                        "0.175702, 0.20375, 0.255555, 0.351397, 0.528682, 0.856201, 1.46276", \
                        "0.175718, 0.203723, 0.255562, 0.351385, 0.528658, 0.856185, 1.46274", \
                        "0.185092, 0.209398, 0.257062, 0.351389, 0.528658, 0.856186, 1.46273", \
                        "0.203258, 0.224392, 0.267231, 0.354176, 0.528646, 0.856141, 1.46273", \
                        "0.248475, 0.264382, 0.299038, 0.374284, 0.533304, 0.856116, 1.46269", \
                        "0.307572, 0.31831, 0.344739, 0.40836, 0.551936, 0.857238, 1.46266");
                }
                fall_transition ("delay_template_9x7") {
                    index_1 ("0.069, 0.1165, 0.1968, 0.3323, 0.5611, 0.7543, 0.9475, 1.274, 1.6");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.127923, 0.146898, 0.181998, 0.246822, 0.366636, 0.587793, 0.997166", \
                        "0.12792, 0.146904, 0.182011, 0.24683, 0.366635, 0.587778, 0.997184", \
                        "0.127936, 0.146902, 0.182005, 0.246836, 0.366649, 0.587789, 0.997158", \
                        "0.127932, 0.146933, 0.182015, 0.246854, 0.366649, 0.587812, 0.997192", \
                        "0.127948, 0.146543, 0.181891, 0.246825, 0.366682, 0.587798, 0.997209", \
                        "0.13716, 0.153243, 0.184804, 0.246608, 0.366643, 0.587839, 0.997207", \
                        "0.153814, 0.167845, 0.195847, 0.252581, 0.366549, 0.587843, 0.997205", \
                        "0.190353, 0.204038, 0.226567, 0.274843, 0.377081, 0.587654, 0.997254", \
                        "0.225652, 0.240803, 0.266452, 0.308565, 0.399345, 0.594945, 0.997294");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_8x7") {
                    index_1 ("0.069, 0.1165, 0.1968, 0.3323, 0.5611, 0.9475, 1.274, 1.6");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.36485, 0.384656, 0.420752, 0.486348, 0.605252, 0.820851, 1.21447", \
                        "0.393203, 0.413147, 0.449403, 0.515083, 0.634037, 0.849739, 1.24366", \
                        "0.442162, 0.462223, 0.498703, 0.564727, 0.684019, 0.90009, 1.29415", \
                        "0.526467, 0.546629, 0.583292, 0.649648, 0.769498, 0.986039, 1.38078", \
                        "0.671659, 0.691848, 0.72858, 0.795107, 0.915368, 1.13264, 1.52793", \
                        "0.921053, 0.941167, 0.977803, 1.04423, 1.16449, 1.38202, 1.77804", \
                        "1.13438, 1.15427, 1.19065, 1.25676, 1.37673, 1.59407, 1.99014", \
                        "1.34999, 1.36934, 1.40494, 1.47037, 1.58975, 1.8067, 2.20256");
                }
                cell_fall ("delay_template_8x7") {
                    index_1 ("0.069, 0.1165, 0.1968, 0.3323, 0.5611, 0.9475, 1.274, 1.6");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.294345, 0.310053, 0.338718, 0.391104, 0.487207, 0.663843, 0.990369", \
                        "0.324749, 0.340655, 0.369582, 0.422221, 0.518529, 0.695458, 1.02212", \
                        "0.376727, 0.392817, 0.422052, 0.475107, 0.57183, 0.748996, 1.07591", \
                        "0.4656, 0.481819, 0.51131, 0.564802, 0.662094, 0.839744, 1.16697", \
                        "0.61682, 0.633064, 0.662679, 0.716487, 0.814325, 0.992629, 1.32032", \
                        "0.866811, 0.882975, 0.91251, 0.966378, 1.06456, 1.24352, 1.57195", \
                        "1.07256, 1.08923, 1.11893, 1.17272, 1.27094, 1.45016, 1.779", \
                        "1.26881, 1.2876, 1.32057, 1.37657, 1.47483, 1.65418, 1.98338");
                }
                rise_transition ("delay_template_8x7") {
                    index_1 ("0.069, 0.1165, 0.1968, 0.3323, 0.5611, 0.9475, 1.274, 1.6");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.238385, 0.267587, 0.321166, 0.419358, 0.599545, 0.930387, 1.54069", \
                        "0.23839, 0.267587, 0.321172, 0.419359, 0.599536, 0.93037, 1.5407", \
                        "0.238389, 0.267595, 0.321174, 0.41937, 0.599531, 0.930369, 1.54067", \
                        "0.238418, 0.267622, 0.321172, 0.419354, 0.599556, 0.930388, 1.54068", \
                        "0.23845, 0.267648, 0.321193, 0.419386, 0.599545, 0.930359, 1.54069", \
                        "0.238141, 0.267493, 0.321131, 0.419393, 0.599576, 0.93036, 1.54067", \
                        "0.241364, 0.26938, 0.321472, 0.41879, 0.599533, 0.930396, 1.54064", \
                        "0.25805, 0.284032, 0.332839, 0.424713, 0.599471, 0.930354, 1.54064");
                }
                fall_transition ("delay_template_8x7") {
                    index_1 ("0.069, 0.1165, 0.1968, 0.3323, 0.5611, 0.9475, 1.274, 1.6");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.127933, 0.146931, 0.182018, 0.246837, 0.366642, 0.58779, 0.997161", \
                        "0.127965, 0.146928, 0.182024, 0.246841, 0.366645, 0.587801, 0.997176", \
                        "0.127971, 0.146954, 0.182008, 0.246845, 0.36665, 0.587788, 0.99717", \
                        "0.127979, 0.146948, 0.18203, 0.246869, 0.366647, 0.587808, 0.99718", \
                        "0.128025, 0.147044, 0.182103, 0.246852, 0.36668, 0.587837, 0.99717", \
                        "0.129027, 0.147615, 0.182315, 0.24695, 0.366724, 0.587876, 0.997195", \
                        "0.138013, 0.155372, 0.187982, 0.24941, 0.366969, 0.58788, 0.997254", \
                        "0.15337, 0.170128, 0.20115, 0.259663, 0.371818, 0.588045, 0.997268");
                }
            }
        }
    }
}
