/* Written by etlow lib --twins. */
library ("twins_tt_025C_1v80") {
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
    default_max_transition : 0.28;
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.0044, 0.008792, 0.01757, 0.0351, 0.07013, 0.1401, 0.28");
        index_2 ("0, 0.5, 1");
        values ( \
            "0, 0.00366667, 0.00733333", \
            "0, 0.00732667, 0.0146533", \
            "0, 0.0146417, 0.0292833", \
            "0, 0.02925, 0.0585", \
            "0, 0.0584417, 0.116883", \
            "0, 0.11675, 0.2335", \
            "0, 0.233333, 0.466667");
    }
    lu_table_template ("delay_template_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("delay_template_8x12") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("delay_template_9x12") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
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
            capacitance : 0.00205633;
            rise_capacitance : 0.00205651;
            fall_capacitance : 0.00205614;
            max_transition : 0.28;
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
                cell_rise ("delay_template_9x12") {
                    index_1 ("0.0044, 0.008792, 0.01757, 0.0351, 0.07013, 0.1051, 0.1401, 0.2101, 0.28");
                    index_2 ("0.0005, 0.0009247, 0.001317, 0.00171, 0.002436, 0.003162, 0.004505, 0.005848, 0.008329, 0.01081, 0.0154, 0.02");
                    values ( \
                        "0.0152943, 0.0190603, 0.022339, 0.0255091, 0.031195, 0.0367558, 0.0468866, 0.0569157, 0.0753281, 0.0936746, 0.127542, 0.161444", \
                        "0.0167515, 0.0204196, 0.0236857, 0.0268751, 0.0326194, 0.0382426, 0.048472, 0.0585748, 0.0770778, 0.0954799, 0.129412, 0.16335", \
                        "0.0204667, 0.0239645, 0.0271409, 0.0302827, 0.036002, 0.0416395, 0.0519228, 0.0620837, 0.0806893, 0.099168, 0.133192, 0.167189", \
                        "0.0284467, 0.0319024, 0.0349491, 0.0379947, 0.043596, 0.0491683, 0.059406, 0.0695719, 0.0882173, 0.106751, 0.140876, 0.174951", \
                        "0.0403192, 0.045676, 0.0499029, 0.0536781, 0.0597505, 0.0651958, 0.0752815, 0.085357, 0.10393, 0.122447, 0.156596, 0.190722", \
                        "0.0498666, 0.0566058, 0.0619028, 0.0666117, 0.0742431, 0.0809219, 0.0915701, 0.101558, 0.120023, 0.138482, 0.17258, 0.206693", \
                        "0.0581439, 0.0660997, 0.0723455, 0.0778894, 0.0868472, 0.0946571, 0.107158, 0.11796, 0.136328, 0.154721, 0.188747, 0.222827", \
                        "0.072466, 0.082502, 0.0903902, 0.0973903, 0.108682, 0.118497, 0.134129, 0.147589, 0.168921, 0.187506, 0.221387, 0.255369", \
                        "0.0850242, 0.0967832, 0.106062, 0.114309, 0.127626, 0.139197, 0.157593, 0.173391, 0.198311, 0.21968, 0.254204, 0.288095");
                }
                cell_fall ("delay_template_9x12") {
                    index_1 ("0.0044, 0.008792, 0.01757, 0.0351, 0.07013, 0.1051, 0.1401, 0.2101, 0.28");
                    index_2 ("0.0005, 0.0009247, 0.001317, 0.00171, 0.002436, 0.003162, 0.004505, 0.005848, 0.008329, 0.01081, 0.0154, 0.02");
                    values ( \
                        "0.00845315, 0.010026, 0.0114053, 0.0127479, 0.0151727, 0.0175602, 0.0219335, 0.0262816, 0.0342847, 0.0422721, 0.0570317, 0.0718138", \
                        "0.00985629, 0.0114529, 0.0128603, 0.0142288, 0.0166917, 0.0191062, 0.0235103, 0.0278751, 0.0358963, 0.0438942, 0.0586645, 0.0734541", \
                        "0.0126386, 0.0145281, 0.0159493, 0.0173274, 0.0198173, 0.0222583, 0.0267017, 0.0310944, 0.039147, 0.0471611, 0.061946, 0.0767424", \
                        "0.0159285, 0.0186871, 0.0208686, 0.0228127, 0.0259628, 0.0287167, 0.0332037, 0.0376135, 0.0456956, 0.0537326, 0.0685463, 0.0833573", \
                        "0.0193889, 0.0234157, 0.0266055, 0.0294514, 0.0340692, 0.0381033, 0.0445553, 0.0501333, 0.0589867, 0.0670129, 0.081828, 0.0966475", \
                        "0.0210502, 0.0260898, 0.0300776, 0.0336368, 0.0394103, 0.0444539, 0.052518, 0.0594784, 0.0705054, 0.0799846, 0.0952094, 0.110004", \
                        "0.0217538, 0.0276751, 0.0323553, 0.0365308, 0.0433023, 0.0492165, 0.058671, 0.0668234, 0.079724, 0.0907916, 0.108294, 0.12346", \
                        "0.0214854, 0.0289187, 0.0347932, 0.0400303, 0.0485199, 0.055931, 0.0677676, 0.0779701, 0.0940889, 0.107891, 0.129652, 0.148311", \
                        "0.0198445, 0.0285771, 0.035479, 0.0416322, 0.0516004, 0.0603034, 0.0741922, 0.0861624, 0.105053, 0.121216, 0.146655, 0.168425");
                }
                rise_transition ("delay_template_9x12") {
                    index_1 ("0.0044, 0.008792, 0.01757, 0.0351, 0.07013, 0.1051, 0.1401, 0.2101, 0.28");
                    index_2 ("0.0005, 0.0009247, 0.001317, 0.00171, 0.002436, 0.003162, 0.004505, 0.005848, 0.008329, 0.01081, 0.0154, 0.02");
                    values ( \
                        "0.0112888, 0.015752, 0.0198735, 0.023999, 0.0316211, 0.0392391, 0.0533298, 0.0674188, 0.093447, 0.119471, 0.167619, 0.215867", \
                        "0.0112885, 0.0157526, 0.0198729, 0.0239996, 0.0316217, 0.0392388, 0.0533315, 0.0674213, 0.0934472, 0.119473, 0.167618, 0.215869", \
                        "0.0112906, 0.015754, 0.0198738, 0.0240005, 0.0316212, 0.0392395, 0.0533318, 0.0674223, 0.0934476, 0.119473, 0.167616, 0.21587", \
                        "0.0136991, 0.0171248, 0.0206248, 0.0243302, 0.0316243, 0.0392416, 0.053332, 0.0674233, 0.0934495, 0.119475, 0.167621, 0.215867", \
                        "0.0207143, 0.0245203, 0.0270648, 0.0298418, 0.0355954, 0.0418878, 0.0544039, 0.0676742, 0.0934503, 0.119477, 0.167623, 0.215869", \
                        "0.0261914, 0.0306406, 0.0342324, 0.0374989, 0.0425058, 0.0477901, 0.0587611, 0.0707281, 0.0944713, 0.119542, 0.167626, 0.215871", \
                        "0.031218, 0.036319, 0.0403589, 0.0440245, 0.0500863, 0.0553023, 0.064927, 0.0757491, 0.0977356, 0.121372, 0.167671, 0.215876", \
                        "0.0400656, 0.0464549, 0.0514426, 0.0558751, 0.0630975, 0.0694984, 0.0800282, 0.0892632, 0.108206, 0.129275, 0.171692, 0.217028", \
                        "0.0477277, 0.0553444, 0.0612452, 0.0664372, 0.0747971, 0.0821333, 0.0939974, 0.104507, 0.121898, 0.14076, 0.179728, 0.222215");
                }
                fall_transition ("delay_template_9x12") {
                    index_1 ("0.0044, 0.008792, 0.01757, 0.0351, 0.07013, 0.1051, 0.1401, 0.2101, 0.28");
                    index_2 ("0.0005, 0.0009247, 0.001317, 0.00171, 0.002436, 0.003162, 0.004505, 0.005848, 0.008329, 0.01081, 0.0154, 0.02");
                    values ( \
                        "0.00446889, 0.00626139, 0.00791846, 0.00957868, 0.0126463, 0.0157139, 0.0213878, 0.0270616, 0.0375428, 0.0480226, 0.0674137, 0.0868451", \
                        "0.00447034, 0.00626299, 0.00791992, 0.00957965, 0.0126465, 0.015714, 0.0213873, 0.027062, 0.0375433, 0.0480237, 0.0674151, 0.0868451", \
                        "0.00580943, 0.007108, 0.00846597, 0.0099142, 0.0127386, 0.0157157, 0.021388, 0.0270624, 0.0375439, 0.0480254, 0.0674163, 0.0868486", \
                        "0.00883967, 0.0106196, 0.0120571, 0.0133707, 0.0154828, 0.0178307, 0.0225847, 0.0276755, 0.0376193, 0.0480262, 0.0674178, 0.0868504", \
                        "0.0138321, 0.0163146, 0.0182778, 0.0200538, 0.022975, 0.0255801, 0.0298743, 0.0337579, 0.0418282, 0.0506777, 0.0682881, 0.0869559", \
                        "0.0181342, 0.0212136, 0.0236313, 0.0257909, 0.0293221, 0.0324461, 0.037543, 0.0420481, 0.0493692, 0.0569254, 0.0725556, 0.0895905", \
                        "0.0220187, 0.0256397, 0.0284559, 0.0309631, 0.035042, 0.0386261, 0.044438, 0.0495426, 0.0578344, 0.0651076, 0.0789928, 0.0945698", \
                        "0.0290308, 0.0335666, 0.0370994, 0.0402257, 0.0452626, 0.0496673, 0.0567424, 0.0629115, 0.0728408, 0.0815393, 0.0956272, 0.108795", \
                        "0.0353891, 0.0407258, 0.0448712, 0.0485296, 0.0544181, 0.0595393, 0.0677315, 0.0748537, 0.0862299, 0.0961319, 0.11208, 0.126105");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536;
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
            capacitance : 0.00205633;
            rise_capacitance : 0.00205651;
            fall_capacitance : 0.00205614;
            max_transition : 0.28;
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
                    index_1 ("0.0044, 0.008792, 0.01757, 0.0351, 0.07013, 0.1401, 0.28");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0329687, 0.0377333, 0.04596, 0.0602731, 0.0857253, 0.131962, 0.217173", \
                        "0.0344356, 0.0391874, 0.0473967, 0.0617213, 0.0872012, 0.133459, 0.218666", \
                        "0.0374821, 0.0421804, 0.0503212, 0.0646149, 0.0901446, 0.136475, 0.22173", \
                        "0.0435807, 0.048178, 0.0562152, 0.0704713, 0.0960756, 0.142549, 0.227934", \
                        "0.0528904, 0.0575255, 0.0655996, 0.0797897, 0.105401, 0.151969, 0.2375", \
                        "0.0643756, 0.0690683, 0.0771116, 0.0913512, 0.117136, 0.163788, 0.249393", \
                        "0.0766931, 0.0817301, 0.0899719, 0.10415, 0.129733, 0.176512, 0.262434");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.0044, 0.008792, 0.01757, 0.0351, 0.07013, 0.1401, 0.28");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0427857, 0.0459453, 0.0508474, 0.0584526, 0.0707661, 0.0919383, 0.130228", \
                        "0.0441723, 0.0473251, 0.052222, 0.059826, 0.0721456, 0.0933247, 0.131616", \
                        "0.0475848, 0.0507212, 0.0556029, 0.0632027, 0.0755154, 0.0966875, 0.134989", \
                        "0.0552108, 0.0583217, 0.0631807, 0.0707781, 0.0831091, 0.104295, 0.142596", \
                        "0.0711325, 0.0742153, 0.0790606, 0.0866828, 0.0990686, 0.120314, 0.158655", \
                        "0.0984805, 0.101867, 0.107066, 0.115132, 0.127951, 0.149379, 0.187765", \
                        "0.139007, 0.143127, 0.149121, 0.157916, 0.171458, 0.193664, 0.232739");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.0044, 0.008792, 0.01757, 0.0351, 0.07013, 0.1401, 0.28");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0135798, 0.0190401, 0.0292929, 0.0484177, 0.0838819, 0.14941, 0.27075", \
                        "0.0135807, 0.0190416, 0.0292923, 0.0484155, 0.0838831, 0.149409, 0.270756", \
                        "0.0135883, 0.0190475, 0.0292956, 0.0484192, 0.0838812, 0.149409, 0.270759", \
                        "0.0136412, 0.0190851, 0.0293144, 0.0484226, 0.0838855, 0.149408, 0.270758", \
                        "0.0143554, 0.0196789, 0.0296845, 0.0485766, 0.0838976, 0.149412, 0.270763", \
                        "0.0154407, 0.0205172, 0.0303303, 0.0491971, 0.0843869, 0.149666, 0.270767", \
                        "0.018084, 0.0226962, 0.0318252, 0.0498605, 0.0847786, 0.150221, 0.271293");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.0044, 0.008792, 0.01757, 0.0351, 0.07013, 0.1401, 0.28");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.00934341, 0.0117601, 0.016011, 0.0236075, 0.0375717, 0.0638457, 0.113584", \
                        "0.00934407, 0.0117618, 0.016011, 0.0236106, 0.0375718, 0.0638416, 0.113585", \
                        "0.00934935, 0.0117738, 0.0160244, 0.0236191, 0.0375746, 0.063847, 0.11359", \
                        "0.00937111, 0.0118058, 0.0160599, 0.0236449, 0.0375889, 0.063851, 0.113592", \
                        "0.00952766, 0.0119527, 0.0162043, 0.023753, 0.0376425, 0.0638666, 0.113592", \
                        "0.0115729, 0.0138735, 0.0179872, 0.025357, 0.0387928, 0.0644092, 0.113724", \
                        "0.0154729, 0.0177662, 0.0215915, 0.0284546, 0.0415276, 0.0668194, 0.115379");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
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
            capacitance : 0.00205633;
            rise_capacitance : 0.00205651;
            fall_capacitance : 0.00205614;
            max_transition : 0.28;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00200648;
            rise_capacitance : 0.00202194;
            fall_capacitance : 0.00199103;
            max_transition : 0.28;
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
                cell_rise ("delay_template_8x12") {
                    index_1 ("0.0044, 0.008792, 0.01757, 0.0351, 0.07013, 0.1401, 0.2101, 0.28");
                    index_2 ("0.0005, 0.0007124, 0.0009247, 0.001317, 0.00171, 0.002436, 0.003162, 0.004505, 0.005848, 0.008329, 0.01081, 0.02");
                    values ( \
                        "0.0180026, 0.0199326, 0.0217876, 0.0250764, 0.0282508, 0.0339362, 0.0394956, 0.049619, 0.0596449, 0.0780569, 0.096404, 0.164174", \
                        "0.0193333, 0.0212398, 0.0230974, 0.0264266, 0.0296597, 0.0354519, 0.0411015, 0.0513445, 0.0614507, 0.0799504, 0.0983494, 0.166213", \
                        "0.0227799, 0.0246045, 0.0264074, 0.0296855, 0.0329095, 0.0387393, 0.0444496, 0.0548071, 0.0650085, 0.0836369, 0.10212, 0.170142", \
                        "0.0306282, 0.0323318, 0.0340352, 0.037176, 0.0403077, 0.046048, 0.0517306, 0.0621145, 0.0723756, 0.0911179, 0.109694, 0.177939", \
                        "0.0435652, 0.0461215, 0.0484835, 0.0524599, 0.0560624, 0.0618626, 0.0674062, 0.0776466, 0.0878502, 0.106595, 0.125224, 0.19366", \
                        "0.0628164, 0.0665907, 0.0700648, 0.0758875, 0.0811312, 0.0897124, 0.0972757, 0.109492, 0.120088, 0.13862, 0.157146, 0.225558", \
                        "0.078265, 0.0830222, 0.0874058, 0.0947505, 0.101359, 0.112148, 0.121631, 0.136864, 0.150081, 0.171146, 0.189705, 0.257894", \
                        "0.0917291, 0.097309, 0.102463, 0.11111, 0.118899, 0.131617, 0.142785, 0.160696, 0.176187, 0.200764, 0.221932, 0.290453");
                }
                cell_fall ("delay_template_8x12") {
                    index_1 ("0.0044, 0.008792, 0.01757, 0.0351, 0.07013, 0.1401, 0.2101, 0.28");
                    index_2 ("0.0005, 0.0007124, 0.0009247, 0.001317, 0.00171, 0.002436, 0.003162, 0.004505, 0.005848, 0.008329, 0.01081, 0.02");
                    values ( \
                        "0.0146403, 0.0159194, 0.017167, 0.019417, 0.0216242, 0.0256337, 0.0295976, 0.0368694, 0.0441044, 0.0574312, 0.0707339, 0.119945", \
                        "0.015647, 0.0169608, 0.018242, 0.0205473, 0.0228004, 0.0268727, 0.0308769, 0.038197, 0.0454627, 0.0588254, 0.0721492, 0.121392", \
                        "0.0181732, 0.0194906, 0.0207841, 0.0231226, 0.025413, 0.0295504, 0.0336091, 0.0410021, 0.0483146, 0.0617232, 0.0750767, 0.124382", \
                        "0.0229862, 0.0246426, 0.0261854, 0.0288018, 0.0311134, 0.035261, 0.039349, 0.0468032, 0.0541694, 0.0676533, 0.0810528, 0.130423", \
                        "0.0285378, 0.0308823, 0.0330666, 0.0367701, 0.0401459, 0.0457382, 0.0507242, 0.0588562, 0.0662204, 0.0797351, 0.0931722, 0.142643", \
                        "0.033832, 0.0371973, 0.0403316, 0.045636, 0.0504672, 0.0584573, 0.0655696, 0.0771436, 0.0872957, 0.103629, 0.117881, 0.167303", \
                        "0.0357568, 0.0399319, 0.043816, 0.0503924, 0.0563752, 0.0662679, 0.0750635, 0.0893575, 0.101873, 0.121958, 0.139415, 0.192258", \
                        "0.0359367, 0.0407963, 0.0453217, 0.0529799, 0.0599498, 0.0714723, 0.0817082, 0.0983359, 0.112885, 0.136196, 0.156414, 0.21674");
                }
                rise_transition ("delay_template_8x12") {
                    index_1 ("0.0044, 0.008792, 0.01757, 0.0351, 0.07013, 0.1401, 0.2101, 0.28");
                    index_2 ("0.0005, 0.0007124, 0.0009247, 0.001317, 0.00171, 0.002436, 0.003162, 0.004505, 0.005848, 0.008329, 0.01081, 0.02");
                    values ( \
                        "0.0139651, 0.016194, 0.0184236, 0.0225426, 0.0266675, 0.0342852, 0.0419032, 0.055994, 0.0700834, 0.0961099, 0.122134, 0.21853", \
                        "0.0139646, 0.0161955, 0.0184243, 0.0225428, 0.0266668, 0.0342853, 0.0419048, 0.0559959, 0.070082, 0.0961096, 0.122132, 0.218525", \
                        "0.0139664, 0.0161962, 0.0184254, 0.0225435, 0.0266669, 0.0342861, 0.0419057, 0.0559949, 0.0700828, 0.0961083, 0.122134, 0.218525", \
                        "0.0155999, 0.017383, 0.0192574, 0.022899, 0.0267218, 0.0342874, 0.0419067, 0.0559943, 0.0700866, 0.0961106, 0.122135, 0.218531", \
                        "0.0230034, 0.024785, 0.0260451, 0.0286724, 0.031601, 0.0375601, 0.0440024, 0.0567372, 0.0701738, 0.0961127, 0.122138, 0.218535", \
                        "0.0344222, 0.0367824, 0.0389871, 0.0427117, 0.0461368, 0.0519092, 0.0567992, 0.0666733, 0.0776687, 0.0998878, 0.123711, 0.218542", \
                        "0.0442052, 0.0471354, 0.049863, 0.0544086, 0.0585259, 0.0653362, 0.0714887, 0.0817061, 0.0908498, 0.110042, 0.131279, 0.219476", \
                        "0.0527588, 0.0562375, 0.0594643, 0.0648191, 0.0696178, 0.0774956, 0.0844957, 0.0959589, 0.106236, 0.123514, 0.14255, 0.224439");
                }
                fall_transition ("delay_template_8x12") {
                    index_1 ("0.0044, 0.008792, 0.01757, 0.0351, 0.07013, 0.1401, 0.2101, 0.28");
                    index_2 ("0.0005, 0.0007124, 0.0009247, 0.001317, 0.00171, 0.002436, 0.003162, 0.004505, 0.005848, 0.008329, 0.01081, 0.02");
                    values ( \
                        "0.0103692, 0.0118946, 0.0134179, 0.0162327, 0.0190511, 0.0242534, 0.0294523, 0.0390689, 0.0486797, 0.0664315, 0.0841839, 0.149928", \
                        "0.010367, 0.0118939, 0.013418, 0.0162334, 0.0190511, 0.0242532, 0.0294535, 0.0390682, 0.0486808, 0.0664316, 0.0841848, 0.149926", \
                        "0.0104782, 0.0118968, 0.0134068, 0.0162292, 0.0190492, 0.0242547, 0.0294542, 0.0390701, 0.0486812, 0.0664328, 0.0841823, 0.149928", \
                        "0.0137535, 0.0147948, 0.0159047, 0.0180997, 0.0204351, 0.0250065, 0.0298034, 0.0390668, 0.0486828, 0.0664345, 0.0841853, 0.149928", \
                        "0.0190423, 0.0207108, 0.022291, 0.0250135, 0.0275598, 0.0317065, 0.0354723, 0.043071, 0.0512727, 0.0674109, 0.0843789, 0.149936", \
                        "0.0285569, 0.0307752, 0.0328336, 0.0363223, 0.0395241, 0.0449111, 0.0498309, 0.0581168, 0.0656483, 0.0786113, 0.0927702, 0.151599", \
                        "0.0367479, 0.0394789, 0.0419821, 0.0462108, 0.0500552, 0.0564288, 0.0621639, 0.0716747, 0.0802726, 0.0946259, 0.107551, 0.159924", \
                        "0.0440595, 0.0472387, 0.05016, 0.0550605, 0.0594778, 0.0667891, 0.0733069, 0.0840099, 0.0935602, 0.109363, 0.123623, 0.172514");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_7x7") {
                    index_1 ("0.0044, 0.008792, 0.01757, 0.0351, 0.07013, 0.1401, 0.28");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0263496, 0.0297074, 0.035771, 0.0467552, 0.0667912, 0.103524, 0.171313", \
                        "0.0278691, 0.0312777, 0.0374071, 0.0484669, 0.0685735, 0.105358, 0.173181", \
                        "0.0313488, 0.034792, 0.0409846, 0.052132, 0.0723347, 0.109215, 0.177106", \
                        "0.0390011, 0.0424222, 0.0486119, 0.0597996, 0.0800917, 0.117075, 0.185072", \
                        "0.0548739, 0.0585588, 0.0646286, 0.0757283, 0.0959963, 0.133035, 0.201133", \
                        "0.080034, 0.0853412, 0.0940384, 0.107672, 0.128501, 0.165408, 0.23349", \
                        "0.11794, 0.125759, 0.138571, 0.158555, 0.18829, 0.230963, 0.298833");
                }
                cell_fall ("delay_template_7x7") {
                    index_1 ("0.0044, 0.008792, 0.01757, 0.0351, 0.07013, 0.1401, 0.28");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0177765, 0.0202306, 0.0246108, 0.032521, 0.0469858, 0.0735893, 0.122786", \
                        "0.0191293, 0.0216486, 0.0261113, 0.0341012, 0.0486295, 0.0752739, 0.124494", \
                        "0.0217394, 0.0243021, 0.0288452, 0.0369397, 0.051566, 0.0782839, 0.127547", \
                        "0.0263608, 0.0292104, 0.033906, 0.042091, 0.056832, 0.083653, 0.133002", \
                        "0.0327599, 0.0363579, 0.0422299, 0.0517, 0.0670689, 0.094063, 0.143558", \
                        "0.0400583, 0.0452215, 0.0534197, 0.0659549, 0.0849121, 0.114515, 0.164403", \
                        "0.045182, 0.052914, 0.0650878, 0.0833507, 0.109804, 0.147732, 0.204672");
                }
                rise_transition ("delay_template_7x7") {
                    index_1 ("0.0044, 0.008792, 0.01757, 0.0351, 0.07013, 0.1401, 0.28");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0205837, 0.0250799, 0.0333733, 0.0486738, 0.0769356, 0.129089, 0.225606", \
                        "0.0205839, 0.0250819, 0.0333728, 0.048674, 0.0769363, 0.129088, 0.225605", \
                        "0.020586, 0.0250827, 0.0333749, 0.0486751, 0.0769342, 0.129092, 0.225607", \
                        "0.0206835, 0.0250712, 0.0333739, 0.0486781, 0.0769378, 0.129091, 0.22561", \
                        "0.0254009, 0.028927, 0.0358439, 0.0495918, 0.0769455, 0.129091, 0.225605", \
                        "0.0375495, 0.0417878, 0.0486891, 0.0596382, 0.0824883, 0.130074, 0.225619", \
                        "0.057053, 0.0630604, 0.0725665, 0.0869715, 0.108453, 0.146752, 0.230544");
                }
                fall_transition ("delay_template_7x7") {
                    index_1 ("0.0044, 0.008792, 0.01757, 0.0351, 0.07013, 0.1401, 0.28");
                    index_2 ("0.0005, 0.0009247, 0.00171, 0.003162, 0.005848, 0.01081, 0.02");
                    values ( \
                        "0.0103753, 0.0134215, 0.0190523, 0.0294542, 0.0486791, 0.0841837, 0.149927", \
                        "0.0103773, 0.0134229, 0.0190529, 0.0294534, 0.04868, 0.0841849, 0.149929", \
                        "0.0104164, 0.0134398, 0.0190581, 0.0294562, 0.0486826, 0.0841851, 0.149926", \
                        "0.0118859, 0.014525, 0.0196827, 0.0296124, 0.0486854, 0.084185, 0.149927", \
                        "0.0162036, 0.0189352, 0.0238631, 0.0326399, 0.0501375, 0.0843772, 0.149936", \
                        "0.0245153, 0.0277078, 0.0331663, 0.0424326, 0.0586722, 0.0891886, 0.151159", \
                        "0.0391171, 0.0432834, 0.0501819, 0.0612633, 0.0790897, 0.10898, 0.163588");
                }
            }
        }
    }
}
