/* Written by etlow lib --supply nom. */
library ("etlow_tt_025C_1v80") {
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
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    default_max_transition : 0.082;
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.0049, 0.007837, 0.01253, 0.02004, 0.03206, 0.05127, 0.082");
        index_2 ("0, 0.5, 1");
        values ( \
            "0, 0.00408333, 0.00816667", \
            "0, 0.00653083, 0.0130617", \
            "0, 0.0104417, 0.0208833", \
            "0, 0.0167, 0.0334", \
            "0, 0.0267167, 0.0534333", \
            "0, 0.042725, 0.08545", \
            "0, 0.0683333, 0.136667");
    }
    lu_table_template ("delay_template_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("delay_template_8x8") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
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
            capacitance : 0.00781356;
            rise_capacitance : 0.00781356;
            fall_capacitance : 0.00781356;
            max_transition : 0.082;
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
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.0049, 0.007837, 0.01253, 0.02004, 0.03206, 0.05127, 0.082");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.00873692, 0.00980699, 0.0116504, 0.0147778, 0.0201181, 0.0295083, 0.0465494", \
                        "0.00973022, 0.0107548, 0.0125663, 0.0156987, 0.0210891, 0.0305446, 0.0476276", \
                        "0.0115274, 0.0124829, 0.01422, 0.0173078, 0.0227147, 0.0322306, 0.0493686", \
                        "0.0137807, 0.0150946, 0.0171195, 0.0200922, 0.0254485, 0.0349917, 0.0521926", \
                        "0.0161105, 0.0177948, 0.0204528, 0.0244444, 0.0300466, 0.0395375, 0.0567697", \
                        "0.018601, 0.0207886, 0.0242365, 0.0294009, 0.0368037, 0.0470314, 0.0642055", \
                        "0.0211629, 0.0239529, 0.0283905, 0.0350841, 0.0447038, 0.0580227, 0.0763405");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.0049, 0.007837, 0.01253, 0.02004, 0.03206, 0.05127, 0.082");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0139937, 0.0156498, 0.018529, 0.0234149, 0.0316953, 0.0461872, 0.0724212", \
                        "0.0145768, 0.016192, 0.0190459, 0.0239733, 0.0323938, 0.0470387, 0.073394", \
                        "0.0158819, 0.0174385, 0.0202298, 0.0251416, 0.0336539, 0.0484687, 0.0749671", \
                        "0.0184223, 0.0198976, 0.0225819, 0.0274018, 0.0359192, 0.0508679, 0.0775382", \
                        "0.0218478, 0.02376, 0.0268486, 0.0315107, 0.0399246, 0.054917, 0.0817528", \
                        "0.0254395, 0.0279044, 0.0318763, 0.0379782, 0.0468394, 0.0617389, 0.0886573", \
                        "0.0292294, 0.0324282, 0.0375686, 0.0454341, 0.0569486, 0.0731647, 0.100015");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.0049, 0.007837, 0.01253, 0.02004, 0.03206, 0.05127, 0.082");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.00490266, 0.00606759, 0.00821834, 0.0121866, 0.0195147, 0.0330354, 0.0580618", \
                        "0.00490315, 0.00606771, 0.0082178, 0.0121872, 0.0195148, 0.0330358, 0.0580615", \
                        "0.00521347, 0.00615929, 0.00821903, 0.0121861, 0.019515, 0.0330359, 0.0580607", \
                        "0.00726027, 0.00787289, 0.00933986, 0.0125939, 0.0195155, 0.0330366, 0.058061", \
                        "0.00967653, 0.0109181, 0.0127324, 0.0150821, 0.0208123, 0.033151, 0.0580636", \
                        "0.0126612, 0.0141878, 0.0165834, 0.0202374, 0.0251057, 0.0355705, 0.0583733", \
                        "0.0170129, 0.0189777, 0.0220414, 0.0265891, 0.0331824, 0.0424698, 0.0621032");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.0049, 0.007837, 0.01253, 0.02004, 0.03206, 0.05127, 0.082");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.00687811, 0.00849134, 0.0114783, 0.017002, 0.0272183, 0.0460893, 0.0810346", \
                        "0.00687771, 0.00849222, 0.0114786, 0.017002, 0.0272188, 0.0460881, 0.0810371", \
                        "0.00687874, 0.00849334, 0.0114797, 0.017003, 0.0272193, 0.0460901, 0.0810364", \
                        "0.00719396, 0.0085806, 0.011479, 0.0170037, 0.0272186, 0.0460883, 0.0810383", \
                        "0.00978547, 0.0107737, 0.0129487, 0.0175575, 0.0272215, 0.0460921, 0.0810371", \
                        "0.0124468, 0.0142645, 0.0171523, 0.0210535, 0.0290678, 0.0462555, 0.0810377", \
                        "0.0160948, 0.0184439, 0.0220964, 0.0275842, 0.0353343, 0.0498174, 0.081475");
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
            capacitance : 0.00781356;
            rise_capacitance : 0.00781356;
            fall_capacitance : 0.00781356;
            max_transition : 0.082;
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
                    index_1 ("0.0049, 0.007837, 0.01253, 0.02004, 0.03206, 0.05127, 0.082");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0449357, 0.0466099, 0.0493259, 0.0536051, 0.0602614, 0.0707995, 0.0884956", \
                        "0.0455863, 0.0472579, 0.0499706, 0.0542477, 0.0609022, 0.0714367, 0.0891358", \
                        "0.0468247, 0.048493, 0.0512006, 0.0554713, 0.0621214, 0.0726556, 0.0903505", \
                        "0.0491041, 0.0507689, 0.05347, 0.0577281, 0.0643637, 0.0748943, 0.0925959", \
                        "0.0531572, 0.054818, 0.0575087, 0.0617457, 0.0683546, 0.0788723, 0.096585", \
                        "0.0601131, 0.0617594, 0.0644233, 0.0686205, 0.0751885, 0.0856907, 0.103424", \
                        "0.0708875, 0.0725765, 0.075272, 0.0794814, 0.0860501, 0.0965623, 0.114327");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.0049, 0.007837, 0.01253, 0.02004, 0.03206, 0.05127, 0.082");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.038375, 0.0403985, 0.0438265, 0.0494916, 0.0587235, 0.0740248, 0.10072", \
                        "0.0393342, 0.0413559, 0.0447807, 0.0504407, 0.0596729, 0.0749848, 0.101689", \
                        "0.0409504, 0.042967, 0.0463821, 0.0520286, 0.061252, 0.0765682, 0.103293", \
                        "0.0436623, 0.0456659, 0.0490554, 0.0546626, 0.0638534, 0.0791766, 0.105939", \
                        "0.0481558, 0.0501307, 0.0534708, 0.0590068, 0.0681377, 0.0834755, 0.110323", \
                        "0.0552228, 0.0571638, 0.0604499, 0.0659144, 0.0749898, 0.0903468, 0.117303", \
                        "0.0644384, 0.0664832, 0.0699372, 0.0755692, 0.0847231, 0.100121, 0.127161");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.0049, 0.007837, 0.01253, 0.02004, 0.03206, 0.05127, 0.082");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.00904394, 0.0102949, 0.012442, 0.0161853, 0.0229346, 0.0355618, 0.0596481", \
                        "0.00905041, 0.0102992, 0.012444, 0.0161851, 0.0229378, 0.0355603, 0.0596499", \
                        "0.00904855, 0.010301, 0.012448, 0.0161874, 0.0229377, 0.0355604, 0.0596464", \
                        "0.00904916, 0.0102986, 0.012453, 0.0161974, 0.0229461, 0.0355696, 0.0596473", \
                        "0.00906256, 0.0103156, 0.0124654, 0.0162099, 0.0229722, 0.0355806, 0.0596545", \
                        "0.0090854, 0.0103528, 0.0125189, 0.0162787, 0.0230306, 0.0356242, 0.0596742", \
                        "0.00985688, 0.0110926, 0.0131688, 0.0167896, 0.0234051, 0.035846, 0.0597635");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.0049, 0.007837, 0.01253, 0.02004, 0.03206, 0.05127, 0.082");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.00900765, 0.0106649, 0.0136066, 0.0189063, 0.0287289, 0.0471864, 0.0818673", \
                        "0.00900589, 0.010667, 0.0136079, 0.0189103, 0.0287315, 0.047186, 0.0818648", \
                        "0.00901071, 0.0106708, 0.0136097, 0.0189166, 0.0287334, 0.0471884, 0.0818699", \
                        "0.00902027, 0.0106812, 0.0136261, 0.0189325, 0.028751, 0.0471927, 0.0818681", \
                        "0.00904526, 0.0107069, 0.0136632, 0.0189755, 0.0287851, 0.0472139, 0.0818717", \
                        "0.00919924, 0.0108698, 0.0138164, 0.0191057, 0.0288847, 0.0472581, 0.081885", \
                        "0.010041, 0.0118009, 0.0147799, 0.0199572, 0.0294233, 0.0474961, 0.081947");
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
            capacitance : 0.00781356;
            rise_capacitance : 0.00781356;
            fall_capacitance : 0.00781356;
            max_transition : 0.082;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00765219;
            rise_capacitance : 0.00770056;
            fall_capacitance : 0.00760383;
            max_transition : 0.082;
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
                cell_rise ("delay_template_8x8") {
                    index_1 ("0.0049, 0.007837, 0.01253, 0.02004, 0.03206, 0.05127, 0.06663, 0.082");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.002436, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0137263, 0.0151246, 0.0175326, 0.0195839, 0.0215226, 0.0281516, 0.0394322, 0.0594452", \
                        "0.0148184, 0.0160731, 0.0183169, 0.0203114, 0.0222411, 0.0289541, 0.0404073, 0.0605605", \
                        "0.0163452, 0.017543, 0.0197111, 0.0216648, 0.0235733, 0.0303072, 0.0419034, 0.06223", \
                        "0.0191301, 0.0202489, 0.0223029, 0.0241809, 0.0260343, 0.0326895, 0.044347, 0.0648546", \
                        "0.0232232, 0.0246045, 0.0269075, 0.0286758, 0.0304375, 0.0368958, 0.0484818, 0.069099", \
                        "0.0277219, 0.0294806, 0.0324189, 0.0348658, 0.0371178, 0.0441993, 0.055538, 0.076108", \
                        "0.0305199, 0.0325491, 0.0359327, 0.0387427, 0.0413239, 0.0495293, 0.0614443, 0.0818907", \
                        "0.0328848, 0.0351547, 0.0389408, 0.042084, 0.0449685, 0.0541207, 0.0674423, 0.0878004");
                }
                cell_fall ("delay_template_8x8") {
                    index_1 ("0.0049, 0.007837, 0.01253, 0.02004, 0.03206, 0.05127, 0.06663, 0.082");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.002436, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0179745, 0.0193785, 0.0218506, 0.024024, 0.0261206, 0.0335077, 0.0465842, 0.0703413", \
                        "0.0182768, 0.0196747, 0.0221591, 0.024362, 0.0264959, 0.034014, 0.0472182, 0.0710742", \
                        "0.0191312, 0.02052, 0.0230093, 0.0252328, 0.027395, 0.0350299, 0.0483894, 0.072362", \
                        "0.0211084, 0.0224561, 0.0249031, 0.0271094, 0.0292703, 0.0369619, 0.0504616, 0.0745876", \
                        "0.0245128, 0.0261063, 0.0285548, 0.0306983, 0.0328167, 0.0404679, 0.0540443, 0.0783289", \
                        "0.0278188, 0.0297993, 0.0331312, 0.0359235, 0.0385069, 0.0465998, 0.0601373, 0.0845216", \
                        "0.0297101, 0.0319712, 0.0357701, 0.0389459, 0.0418774, 0.051279, 0.0652036, 0.0895919", \
                        "0.0311655, 0.0336767, 0.0378959, 0.0414223, 0.0446769, 0.0550874, 0.0703785, 0.0947413");
                }
                rise_transition ("delay_template_8x8") {
                    index_1 ("0.0049, 0.007837, 0.01253, 0.02004, 0.03206, 0.05127, 0.06663, 0.082");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.002436, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.00840525, 0.00974728, 0.0122305, 0.0145262, 0.0168223, 0.025314, 0.0409934, 0.070023", \
                        "0.00840495, 0.00974672, 0.0122305, 0.0145266, 0.0168229, 0.0253143, 0.0409937, 0.0700233", \
                        "0.00840366, 0.00974678, 0.0122307, 0.0145272, 0.0168231, 0.0253145, 0.0409939, 0.070025", \
                        "0.0086161, 0.00979536, 0.012232, 0.0145276, 0.016823, 0.025314, 0.0409929, 0.0700252", \
                        "0.0110735, 0.0119519, 0.0137754, 0.0156155, 0.0175608, 0.0253338, 0.0409951, 0.0700223", \
                        "0.0149964, 0.0163278, 0.0185728, 0.0199622, 0.0214433, 0.0278493, 0.04163, 0.0700263", \
                        "0.0174459, 0.0189524, 0.0214515, 0.0235394, 0.025478, 0.0311241, 0.0436127, 0.0702861", \
                        "0.0197567, 0.0214439, 0.0242156, 0.0265055, 0.0286164, 0.0350585, 0.0464043, 0.0715372");
                }
                fall_transition ("delay_template_8x8") {
                    index_1 ("0.0049, 0.007837, 0.01253, 0.02004, 0.03206, 0.05127, 0.06663, 0.082");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.002436, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0133778, 0.0148796, 0.0176542, 0.0202182, 0.0227779, 0.0322308, 0.0496391, 0.0818099", \
                        "0.0133681, 0.014872, 0.0176497, 0.0202136, 0.0227751, 0.0322288, 0.0496385, 0.0818093", \
                        "0.0133501, 0.0148571, 0.017639, 0.0202068, 0.0227711, 0.032227, 0.0496388, 0.0818082", \
                        "0.0133038, 0.0148205, 0.0176155, 0.0201892, 0.022759, 0.0322247, 0.0496391, 0.0818113", \
                        "0.0153387, 0.0164624, 0.0186881, 0.0208724, 0.0231464, 0.032205, 0.0496362, 0.0818104", \
                        "0.0195907, 0.0214724, 0.0230163, 0.0247159, 0.0265624, 0.0341649, 0.0499527, 0.0818092", \
                        "0.0201923, 0.0222509, 0.0257541, 0.0287323, 0.0303364, 0.0370571, 0.0515982, 0.0818275", \
                        "0.0213517, 0.0235028, 0.0271314, 0.0301961, 0.0330651, 0.0405684, 0.0540297, 0.0827481");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.0049, 0.007837, 0.01253, 0.02004, 0.03206, 0.05127, 0.082");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0268488, 0.0279097, 0.029824, 0.0332596, 0.0394065, 0.0504188, 0.0703563", \
                        "0.0275688, 0.0286414, 0.0305773, 0.0340416, 0.0402196, 0.0512589, 0.0712291", \
                        "0.0289068, 0.0299934, 0.0319534, 0.0354557, 0.0416882, 0.0527863, 0.0727953", \
                        "0.0313234, 0.0324205, 0.0343972, 0.0379335, 0.0442209, 0.0553951, 0.0754808", \
                        "0.0355914, 0.0366877, 0.0386678, 0.0422137, 0.0485295, 0.0597633, 0.0799362", \
                        "0.0431267, 0.0441459, 0.0460411, 0.0495198, 0.0557991, 0.0670312, 0.0872489", \
                        "0.0535443, 0.054891, 0.0572508, 0.0613025, 0.0680158, 0.0791031, 0.0992563");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.0049, 0.007837, 0.01253, 0.02004, 0.03206, 0.05127, 0.082");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0249635, 0.0263097, 0.0286548, 0.0327114, 0.0398822, 0.0528085, 0.0764824", \
                        "0.0257466, 0.0270916, 0.0294538, 0.0335734, 0.0408309, 0.0538339, 0.0775695", \
                        "0.027155, 0.0284935, 0.0308704, 0.0350462, 0.042402, 0.0555071, 0.0793202", \
                        "0.0294731, 0.0308067, 0.0331863, 0.0373967, 0.044834, 0.0580562, 0.0819724", \
                        "0.0328808, 0.0342263, 0.0366189, 0.0408459, 0.0483297, 0.0616546, 0.0856965", \
                        "0.0367086, 0.0382895, 0.0410599, 0.0457742, 0.0534207, 0.0668054, 0.0909695", \
                        "0.0408915, 0.0426985, 0.0458455, 0.0511851, 0.060088, 0.0746154, 0.0988892");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.0049, 0.007837, 0.01253, 0.02004, 0.03206, 0.05127, 0.082");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0192414, 0.0206326, 0.0231861, 0.0278578, 0.0364232, 0.0521528, 0.0812238", \
                        "0.0192403, 0.0206327, 0.0231848, 0.0278588, 0.0364214, 0.0521519, 0.0812273", \
                        "0.0192404, 0.0206332, 0.0231872, 0.0278603, 0.0364228, 0.052154, 0.0812278", \
                        "0.0192358, 0.02063, 0.0231837, 0.0278604, 0.036424, 0.0521548, 0.0812263", \
                        "0.0192105, 0.0205627, 0.0230801, 0.0278197, 0.0364193, 0.0521531, 0.0812295", \
                        "0.0214858, 0.0226881, 0.0249238, 0.0291056, 0.0370155, 0.0521659, 0.0812317", \
                        "0.0277125, 0.0289979, 0.0311122, 0.0346096, 0.0414645, 0.0549565, 0.0818627");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.0049, 0.007837, 0.01253, 0.02004, 0.03206, 0.05127, 0.082");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0134718, 0.014956, 0.0177082, 0.02281, 0.0322436, 0.0496418, 0.0818091", \
                        "0.0134874, 0.0149678, 0.0177178, 0.0228145, 0.0322449, 0.0496426, 0.08181", \
                        "0.0135086, 0.0149851, 0.0177289, 0.0228209, 0.0322476, 0.0496433, 0.0818109", \
                        "0.0135671, 0.0150331, 0.0177629, 0.0228385, 0.0322543, 0.0496448, 0.0818099", \
                        "0.0140487, 0.015413, 0.0180168, 0.0229735, 0.0323023, 0.0496511, 0.0818102", \
                        "0.0167815, 0.0179309, 0.0201812, 0.0246106, 0.0332319, 0.0498376, 0.0818201", \
                        "0.020764, 0.0221064, 0.0245927, 0.0291492, 0.0368376, 0.0522972, 0.0826233");
                }
            }
        }
    }
}
