/* inv_1 alone, cut from the 0.60 V hd Liberty file that tavlo wrote for the sample run at 29275f6 */
library ("sky130_fd_sc_hd__tt_025C_0v60") {
    /* Written by tavlo from its own ngspice runs of the kit's transistor netlists. */
    /* Units, thresholds, slew derate and starting grids follow the kit's tt_025C_1v80 header; no table value is taken from it. */
    /* Device models: the kit's combined model library, section tt, with only the bins of the run's devices (build/sample/models), 25 C, 0.6 V. */
    /* Input edges are hd_fo4_rise and hd_fo4_fall, the edges of the library's inv_1 inside an FO4 chain whose side loads each drive four inv_1, measured at this corner. */
    /* Pin capacitances here are for timing: the charge that the pin draws until it crosses 50% of the swing, over half the swing. */
    /* Switching energy needs the full-swing charge over swing of tables/capacitance_sky130_fd_sc_hd.csv, which is 12.6% to 24.3% larger at this corner. */
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    default_operating_conditions : "tt_025C_0v60";
    operating_conditions ("tt_025C_0v60") {
        voltage : 0.6;
        process : 1;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_8_8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("del_1_13_12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("del_1_13_13") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("18.91885068, 43.60908595, 100.5213401, 231.7067318, 534.0999654, 1231.130965, 2837.827602");
        index_2("0, 0.001, 0.002, 0.005, 0.01, 0.02, 0.03, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.925, 0.95, 0.97, 0.98, 0.99, 0.995, 0.998, 0.999, 1");
        driver_waveform_name : "hd_fo4_rise";
        values("0, 0.03517668835, 0.07035337669, 0.1717450078, 0.3321093223, 0.6259381309, 0.8970055529, 1.4029291, 2.004036627, 2.592728853, 3.768044087, 4.956809232, 6.171439588, 7.41607359, 8.700022715, 10.02846, 11.40966233, 12.85294116, 14.36553876, 15.96193964, 17.65766294, 19.4827123, 21.50123345, 23.87565991, 27.12639976, 33.88860079, 37.48489987, 39.98761778, 42.05062709, 43.57253617, 45.78556371, 47.72338539, 50.21989566, 52.09874466, 53.97759366", \
            "0, 0.08108437724, 0.1621687545, 0.3958825477, 0.7655319145, 1.442824948, 2.06765162, 3.233835751, 4.619424668, 5.97639557, 8.685567703, 11.42574269, 14.22553854, 17.09449459, 20.05407436, 23.11620202, 26.29995624, 29.62680054, 33.11342876, 36.79322859, 40.70197254, 44.90882082, 49.56163317, 55.03482864, 62.52797903, 78.11525813, 86.40494329, 92.17385825, 96.92921849, 100.4373102, 105.5384715, 110.0052667, 115.7598727, 120.0907324, 124.421592", \
            "0, 0.1869039464, 0.3738078929, 0.9125310326, 1.764593141, 3.325790811, 4.766050634, 7.454169158, 10.64802777, 13.77592029, 20.02071097, 26.33696492, 32.79064825, 39.40374965, 46.22574369, 53.28411626, 60.62284474, 68.29140372, 76.32827342, 84.81041428, 93.82028393, 103.5173004, 114.2422887, 126.8583051, 144.1304286, 180.0599637, 199.1681436, 212.4658097, 223.4271764, 231.5135207, 243.2719778, 253.5681864, 266.8328694, 276.815739, 286.7986086", \
            "0, 0.4308229729, 0.8616459457, 2.103429809, 4.067475714, 7.666114664, 10.98598581, 17.18223386, 24.54423819, 31.75418735, 46.14874315, 60.70802538, 75.58408921, 90.82761969, 106.5526582, 122.8225611, 139.7386984, 157.4151115, 175.9404994, 195.4922596, 216.2604611, 238.6125706, 263.3342065, 292.4147572, 332.2278684, 415.0472493, 459.0925626, 489.74435, 515.0108503, 533.6502795, 560.754113, 584.4873903, 615.0631501, 638.0741653, 661.0851806", \
            "0, 0.9930766064, 1.986153213, 4.84855049, 9.37581149, 17.67092197, 25.32345346, 39.60623171, 56.57615843, 73.19558752, 106.3760294, 139.9361771, 174.2265282, 209.3639151, 245.6112113, 283.1144572, 322.1073181, 362.8526671, 405.5549612, 450.6231142, 498.4952483, 550.0183993, 607.0034716, 674.0361425, 765.8081042, 956.7124777, 1058.239957, 1128.894436, 1187.135459, 1230.100626, 1292.576828, 1347.283665, 1417.762896, 1470.80487, 1523.846844", \
            "0, 2.289098371, 4.578196741, 11.17618616, 21.61178167, 40.73248571, 58.37200845, 91.29462913, 130.4112807, 168.7200152, 245.2028313, 322.560891, 401.6021112, 482.5957976, 566.1478882, 652.5950149, 742.4757891, 836.3961487, 934.8273787, 1038.712049, 1149.060056, 1267.823865, 1399.177716, 1553.691856, 1765.231476, 2205.276974, 2439.303619, 2602.166236, 2736.415123, 2835.45229, 2979.463508, 3105.565898, 3268.024556, 3390.28934, 3512.554123", \
            "0, 5.276503252, 10.5530065, 25.76175117, 49.81639835, 93.89071963, 134.5508329, 210.439365, 300.6054941, 388.9093279, 565.2066131, 743.5213847, 925.7159382, 1112.411039, 1305.003407, 1504.269001, 1711.449349, 1927.941174, 2154.830813, 2394.290946, 2648.649441, 2922.406845, 3225.185017, 3581.348987, 4068.959964, 5083.290118, 5622.73498, 5998.142667, 6307.594064, 6535.880425, 6867.834556, 7158.507809, 7532.984349, 7814.811699, 8096.639049");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("18.91885068, 43.60908595, 100.5213401, 231.7067318, 534.0999654, 1231.130965, 2837.827602");
        index_2("0, 0.001, 0.002, 0.005, 0.01, 0.02, 0.03, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.925, 0.95, 0.97, 0.98, 0.99, 0.995, 0.998, 0.999, 1");
        driver_waveform_name : "hd_fo4_fall";
        values("0, 0.1681889189, 0.3363778378, 0.8145149074, 1.53532456, 2.782325259, 3.839512749, 5.595885602, 7.371480046, 8.863556027, 11.34554393, 13.43108653, 15.28597003, 16.99428891, 18.60890253, 20.16104598, 21.67714895, 23.17403033, 24.66370361, 26.15577959, 27.66227177, 29.19038823, 30.74973978, 32.34993721, 34.0102021, 35.77138036, 36.73726529, 37.84971485, 39.03184268, 39.90161966, 41.44895772, 43.70749463, 59.02710245, 80.94692398, 102.8667455", \
            "0, 0.3876855495, 0.7753710989, 1.877505732, 3.53901523, 6.413426661, 8.850307257, 12.89885207, 16.9917038, 20.43102846, 26.15215949, 30.95946031, 35.23507808, 39.17285559, 42.89463686, 46.47242065, 49.96712896, 53.41753035, 56.85131664, 60.2906413, 63.76319615, 67.28559629, 70.87999517, 74.56854625, 78.39555646, 82.455178, 84.68160073, 87.24586372, 89.9707393, 91.97562742, 95.54233448, 100.7483976, 136.0610128, 186.5875166, 237.1140204", \
            "0, 0.893636501, 1.787273002, 4.327753912, 8.157624631, 14.78330097, 20.40044469, 29.73256301, 39.16681122, 47.0946436, 60.28216511, 71.36325772, 81.21879171, 90.29558531, 98.87449572, 107.121484, 115.1769787, 123.1303436, 131.0454098, 138.9732421, 146.9776719, 155.0969979, 163.3822849, 171.8845979, 180.7060667, 190.0637175, 195.1957443, 201.1065114, 207.3874994, 212.0088767, 220.2303326, 232.2305941, 313.6281132, 430.0944817, 546.5608503", \
            "0, 2.059876966, 4.119753931, 9.975689876, 18.80373401, 34.07625037, 47.02404844, 68.53504933, 90.28146472, 108.5555161, 138.9534147, 164.4958891, 187.2133894, 208.135854, 227.9106728, 246.9203945, 265.4887141, 283.821619, 302.0662436, 320.340295, 338.7909072, 357.5063608, 376.6043629, 396.2026209, 416.5365493, 438.1064038, 449.9359829, 463.5605977, 478.0385901, 488.6910967, 507.6419648, 535.3031697, 722.9285345, 991.3893567, 1259.850179", \
            "0, 4.748158189, 9.496316378, 22.9946518, 43.34390118, 78.54810261, 108.3936684, 157.978006, 208.1049903, 250.2279366, 320.2971853, 379.1743468, 431.5397485, 479.7674696, 525.3497882, 569.1685052, 611.9697597, 654.2283676, 696.283483, 738.4064292, 780.9363604, 824.0767691, 868.0989786, 913.2743122, 960.1454166, 1009.865416, 1037.13341, 1068.539085, 1101.911854, 1126.466615, 1170.14967, 1233.910652, 1666.400032, 2285.220706, 2904.041379", \
            "0, 10.94477617, 21.88955233, 53.00398744, 99.91017101, 181.0578686, 249.8536045, 364.1483385, 479.693904, 576.789704, 738.3033294, 874.0185539, 994.7237996, 1105.891455, 1210.961306, 1311.965954, 1410.625294, 1508.033802, 1604.973248, 1702.069048, 1800.102972, 1899.544081, 2001.017791, 2105.149519, 2213.190095, 2327.797537, 2390.651823, 2463.043699, 2539.96984, 2596.569969, 2697.261909, 2844.234618, 3841.147373, 5267.564415, 6693.981457", \
            "0, 25.22833784, 50.45667568, 122.1772361, 230.298684, 417.3487888, 575.9269124, 839.3828404, 1105.722007, 1329.533404, 1701.83159, 2014.662979, 2292.895505, 2549.143336, 2791.335379, 3024.156897, 3251.572343, 3476.104549, 3699.555542, 3923.366939, 4149.340765, 4378.558234, 4612.460967, 4852.490581, 5101.530316, 5365.707053, 5510.589794, 5677.457228, 5854.776403, 5985.24295, 6217.343658, 6556.124195, 8854.065367, 12142.0386, 15430.01183");
    }
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 0.6);
    voltage_map("VPWR", 0.6);
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 0.6;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;

    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 2.36436e-05;
            when : "!A";
        }
        leakage_power () {
            value : 7.14636e-06;
            when : "A";
        }
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__inv";
        cell_leakage_power : 1.539498e-05;
        driver_waveform_fall : "hd_fo4_fall";
        driver_waveform_rise : "hd_fo4_rise";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.001182098333;
            rise_capacitance : 0.001169263333;
            fall_capacitance : 0.001194933333;
            max_transition : 2837.827602;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("18.91885068, 31.26396831, 43.60908595, 72.06521304, 100.5213401, 166.114036, 231.7067318, 382.9033486, 534.0999654, 882.6154651, 1231.130965, 2034.479283, 2837.827602");
                    index_2("0.0005, 0.00133517, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.036039475, 0.04665575, 0.0678883, 0.12458615, 0.181284");
                    values("-0.0001037644905, -0.0001009724269, -9.987007629e-05, -9.945772848e-05, -9.897591903e-05, -9.880311509e-05, -9.866409269e-05, -9.856887422e-05, -9.850651937e-05, -9.847296923e-05, -9.842146086e-05, -9.830227737e-05, -9.821972908e-05", \
                        "-0.0001065052443, -0.0001024951561, -0.0001007537924, -9.999043139e-05, -9.926622269e-05, -9.900521579e-05, -9.873779216e-05, -9.866238003e-05, -9.85567926e-05, -9.851362197e-05, -9.845064668e-05, -9.831059141e-05, -9.822632242e-05", \
                        "-0.0001087468021, -0.0001039560897, -0.0001016753098, -0.000100698337, -9.96627253e-05, -9.926191785e-05, -9.88936884e-05, -9.875707068e-05, -9.86748791e-05, -9.860887338e-05, -9.850806951e-05, -9.834832287e-05, -9.824612563e-05", \
                        "-0.0001125779295, -0.0001068650522, -0.0001037112448, -0.0001021888453, -0.0001004181695, -9.974430772e-05, -9.91018644e-05, -9.891781698e-05, -9.877443512e-05, -9.869522606e-05, -9.855484384e-05, -9.839271293e-05, -9.825809764e-05", \
                        "-0.0001153146652, -0.0001091410291, -0.0001054873939, -0.0001035845746, -0.0001012816296, -0.0001003383028, -9.942522747e-05, -9.908216007e-05, -9.892858431e-05, -9.881639376e-05, -9.867484325e-05, -9.845208911e-05, -9.831625394e-05", \
                        "-0.0001194850765, -0.0001130931657, -0.0001087790284, -0.0001063267, -0.000103117723, -0.0001016824008, -0.0001000611576, -9.951637807e-05, -9.916773011e-05, -9.898893029e-05, -9.882150552e-05, -9.861069102e-05, -9.840836605e-05", \
                        "-0.0001220456856, -0.0001158164959, -0.0001112828717, -0.0001085834457, -0.0001047240669, -0.0001029089156, -0.0001008291072, -9.996616824e-05, -9.948309804e-05, -9.922865183e-05, -9.892795439e-05, -9.857373263e-05, -9.848114734e-05", \
                        "-0.00012568232, -0.0001198529271, -0.0001153531098, -0.0001123826778, -0.0001078354046, -0.000105425331, -0.0001024232795, -0.0001011331248, -0.000100264651, -9.977000237e-05, -9.929260442e-05, -9.881284292e-05, -9.860550486e-05", \
                        "-0.0001279059515, -0.0001223635432, -0.0001180307322, -0.000115089901, -0.0001103077516, -0.0001075709945, -0.0001039329088, -0.0001022641436, -0.0001010720709, -0.0001003846416, -9.965129115e-05, -9.900451753e-05, -9.875503441e-05", \
                        "-0.0001309234478, -0.0001259056735, -0.0001218899621, -0.0001191222264, -0.0001143358695, -0.0001113236446, -0.0001068852999, -0.0001046304194, -0.0001029144096, -0.0001018704842, -0.0001006966172, -9.946814799e-05, -9.909596725e-05", \
                        "-0.0001326869074, -0.0001280588118, -0.0001242785673, -0.0001216539306, -0.0001170271253, -0.0001140064808, -0.0001092311681, -0.0001066050359, -0.0001045427641, -0.0001032646886, -0.000101737964, -0.0001000613765, -9.94231681e-05", \
                        "-0.000134754839, -0.0001308435076, -0.0001275047177, -0.0001251451019, -0.0001208778988, -0.0001180164742, -0.0001131502229, -0.0001101815865, -0.000107630578, -0.0001059393845, -0.0001038659133, -0.0001014178849, -0.0001003709925", \
                        "-0.0001355814031, -0.0001322613634, -0.0001292932488, -0.0001271440208, -0.0001231967732, -0.0001204980816, -0.0001157911, -0.0001127825874, -0.0001100400104, -0.0001081463815, -0.0001056851877, -0.0001026152274, -0.0001012802922");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("18.91885068, 31.26396831, 43.60908595, 72.06521304, 100.5213401, 166.114036, 231.7067318, 382.9033486, 534.0999654, 882.6154651, 1231.130965, 2034.479283, 2837.827602");
                    index_2("0.0005, 0.00133517, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.036039475, 0.04665575, 0.0678883, 0.12458615, 0.181284");
                    values("0.000399215203, 0.0004040467043, 0.0004074951477, 0.0004096835876, 0.0004130559572, 0.0004148668284, 0.0004170820708, 0.0004180581455, 0.0004186249533, 0.0004188679741, 0.0004189529974, 0.0004196466074, 0.0004192289788", \
                        "0.0003958768874, 0.0004007450058, 0.0004042114524, 0.0004064539018, 0.0004100724679, 0.0004121965826, 0.0004151112043, 0.000416519777, 0.0004174689145, 0.0004179742132, 0.0004183407474, 0.0004192181294, 0.0004192202431", \
                        "0.0003937373678, 0.0003985353027, 0.0004020257581, 0.0004042802088, 0.0004079587934, 0.0004101552438, 0.0004134348166, 0.0004150926445, 0.0004163590177, 0.0004170628256, 0.0004177055369, 0.0004187297681, 0.0004186118059", \
                        "0.0003905429512, 0.0003952791477, 0.0003987216858, 0.0004009642178, 0.0004046728195, 0.0004069234192, 0.0004104350232, 0.0004125250792, 0.0004141164029, 0.0004151484182, 0.0004163247455, 0.0004169712211, 0.0004179927535", \
                        "0.0003883977572, 0.0003931688368, 0.0003965814934, 0.0003988001556, 0.0004024608126, 0.0004047354778, 0.0004082718129, 0.0004104862641, 0.0004123303916, 0.0004135597056, 0.0004149516551, 0.0004161920646, 0.0004173726242", \
                        "0.0003852548874, 0.000389907001, 0.0003933616733, 0.0003955923448, 0.0003991752205, 0.0004013960922, 0.0004049626436, 0.0004070590837, 0.0004090329276, 0.000410581713, 0.0004123322288, 0.0004144131357, 0.0004148617039", \
                        "0.0003832289572, 0.0003878032581, 0.0003911797566, 0.0003934342515, 0.0003970893877, 0.0003992805261, 0.0004026732323, 0.0004048299393, 0.0004067452451, 0.0004081792417, 0.0004101957513, 0.0004128719294, 0.0004133004692", \
                        "0.00038024855, 0.0003847278572, 0.0003880077791, 0.0003901897265, 0.0003938086328, 0.000396029582, 0.000399470889, 0.0004014482108, 0.0004034238424, 0.0004045594236, 0.0004064693721, 0.0004094570338, 0.0004112293469", \
                        "0.0003783542017, 0.0003827392059, 0.0003859584846, 0.0003880917487, 0.0003916199119, 0.0003938760674, 0.0003973481529, 0.0003994462291, 0.0004010620921, 0.0004024379525, 0.0004039895398, 0.0004067745651, 0.0004083554985", \
                        "0.0003757465036, 0.0003798194708, 0.0003830194294, 0.0003850314026, 0.0003884737665, 0.0003906141628, 0.0003941158944, 0.0003961536956, 0.0003978901904, 0.0003990867202, 0.0004003997036, 0.0004024177231, 0.000403586364", \
                        "0.0003741495935, 0.0003779689644, 0.0003811017895, 0.0003831306488, 0.0003864632267, 0.0003885297478, 0.0003919638035, 0.0003939998596, 0.0003957971712, 0.0003969344034, 0.0003984890706, 0.0004002086459, 0.0004005471046", \
                        "0.0003721743614, 0.0003755648545, 0.0003782997362, 0.0003803927105, 0.0003836618133, 0.0003856528748, 0.0003888482265, 0.0003908195186, 0.0003926766041, 0.00039375363, 0.0003951276557, 0.0003960708246, 0.0003968338692", \
                        "0.0003713199876, 0.0003742363325, 0.0003767779366, 0.0003785994416, 0.0003818894575, 0.0003839015789, 0.0003866357653, 0.0003886619316, 0.0003903973264, 0.0003917127156, 0.0003931432457, 0.0003942705327, 0.0003937175052");
                }
            }
            max_capacitance : 0.181284;
            max_transition : 6287.26;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_13_13") {
                    index_1("18.91885068, 31.26396831, 43.60908595, 72.06521304, 100.5213401, 166.114036, 231.7067318, 382.9033486, 534.0999654, 882.6154651, 1231.130965, 2034.479283, 2837.827602");
                    index_2("0.0005, 0.00133517, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.036039475, 0.04665575, 0.0678883, 0.12458615, 0.181284");
                    values("47.2318, 66.9114, 92.4605, 117.774, 185.037, 252.102, 430.872, 609.482, 847.889, 1086.25, 1562.93, 2835.73, 4108.49", \
                        "56.24, 76.0591, 101.888, 127.343, 194.623, 261.714, 440.544, 619.198, 857.631, 1096.02, 1572.73, 2845.55, 4118.35", \
                        "65.1828, 85.1669, 111.125, 136.768, 204.294, 271.389, 450.252, 628.929, 867.4, 1105.8, 1582.54, 2855.39, 4128.18", \
                        "85.7087, 105.954, 132.249, 158.086, 226.351, 293.839, 472.721, 651.434, 889.931, 1128.36, 1605.13, 2878.06, 4150.86", \
                        "106.198, 126.568, 153.115, 179.233, 247.859, 315.854, 495.28, 674.001, 912.514, 1150.96, 1627.76, 2900.71, 4173.56", \
                        "152.249, 173.9, 200.754, 227.235, 296.869, 365.411, 546.783, 726.159, 964.662, 1203.14, 1679.96, 2952.97, 4225.86", \
                        "196.452, 220.367, 248.215, 274.853, 345.144, 414.44, 596.8, 777.621, 1016.93, 1255.38, 1732.21, 3005.28, 4278.15", \
                        "291.944, 323.053, 355.185, 383.708, 455.222, 525.505, 710.425, 892.746, 1134.79, 1375.34, 1852.83, 3125.87, 4398.83", \
                        "380.746, 420.035, 458.114, 489.821, 564.739, 635.526, 822.303, 1006.34, 1249.59, 1491.76, 1972.92, 3246.6, 4519.52", \
                        "568.785, 627.728, 681.423, 723.032, 811.004, 886.925, 1076.77, 1263.67, 1510.7, 1754.96, 2240.56, 3524.87, 4797.82", \
                        "741.057, 819.881, 889.736, 942.388, 1047.7, 1132.12, 1329.8, 1517.95, 1767.31, 2014.62, 2503.52, 3796.39, 5076.46", \
                        "1101.76, 1224.81, 1332.47, 1411.03, 1560.81, 1671.42, 1901.03, 2099.82, 2352.73, 2603.21, 3100.41, 4406.38, 5700.06", \
                        "1428.82, 1595.32, 1739.41, 1844.29, 2039.49, 2179.14, 2451.36, 2669.62, 2934.01, 3187.39, 3688.37, 5008.77, 6309.16");
                }
                cell_fall ("del_1_13_13") {
                    index_1("18.91885068, 31.26396831, 43.60908595, 72.06521304, 100.5213401, 166.114036, 231.7067318, 382.9033486, 534.0999654, 882.6154651, 1231.130965, 2034.479283, 2837.827602");
                    index_2("0.0005, 0.00133517, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.036039475, 0.04665575, 0.0678883, 0.12458615, 0.181284");
                    values("25.4995, 28.9287, 31.9856, 34.5298, 40.6626, 46.6031, 62.4754, 78.3525, 99.5391, 120.727, 163.151, 276.402, 389.671", \
                        "35.9646, 41.5358, 46.41, 49.8592, 56.9849, 63.1929, 79.1059, 94.9706, 116.162, 137.346, 179.775, 293.017, 406.265", \
                        "45.1345, 52.2263, 58.986, 63.807, 72.5787, 79.4326, 95.7283, 111.587, 132.773, 153.959, 196.36, 309.612, 422.858", \
                        "63.8206, 73.7212, 83.4621, 91.0923, 105.37, 114.761, 133.499, 149.884, 171.114, 192.282, 234.663, 347.855, 461.01", \
                        "80.8438, 92.7946, 104.948, 114.579, 133.802, 146.926, 169.783, 187.555, 209.382, 230.605, 272.926, 386.061, 499.302", \
                        "116.988, 132.588, 148.762, 162.084, 189.412, 209.932, 246.619, 270.177, 295.516, 318.217, 361.303, 474.438, 587.572", \
                        "149.433, 169.551, 188.587, 204.574, 238.375, 264.216, 313.836, 346.199, 377.278, 403.11, 448.852, 562.777, 675.852", \
                        "216.504, 245.809, 273.358, 294.129, 338.506, 374.078, 444.884, 496.673, 547.509, 585.038, 642.734, 765.721, 879.518", \
                        "276.057, 314.533, 349.821, 376.88, 429.802, 472.394, 560.025, 625.386, 693.792, 746.799, 823.434, 964.118, 1082.52", \
                        "395.917, 455.292, 508.027, 547.099, 624.09, 679.537, 795.003, 885.465, 982.309, 1061.68, 1187.67, 1394.85, 1536.8", \
                        "499.619, 579.231, 649.514, 701.044, 799.234, 871.229, 1008.45, 1117.37, 1237.03, 1336.52, 1497.24, 1785.46, 1965.23", \
                        "700.784, 826.53, 935.188, 1014.23, 1162.08, 1265.9, 1463.3, 1603.24, 1760.24, 1895.32, 2119.62, 2549.91, 2847.52", \
                        "867.174, 1037.53, 1184.68, 1290.39, 1486.45, 1623, 1874.98, 2054.79, 2239.58, 2399.67, 2672.17, 3210.35, 3600.38");
                }
                rise_transition ("del_1_13_13") {
                    index_1("18.91885068, 31.26396831, 43.60908595, 72.06521304, 100.5213401, 166.114036, 231.7067318, 382.9033486, 534.0999654, 882.6154651, 1231.130965, 2034.479283, 2837.827602");
                    index_2("0.0005, 0.00133517, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.036039475, 0.04665575, 0.0678883, 0.12458615, 0.181284");
                    values("37.2409, 65.3609, 102.95, 140.589, 241.31, 342.168, 611.493, 880.824, 1240.42, 1600.01, 2319.19, 4239.65, 6160.14", \
                        "37.6836, 66.0493, 103.562, 141.123, 241.577, 342.217, 611.492, 880.824, 1240.41, 1600.01, 2319.19, 4239.65, 6160.18", \
                        "38.035, 66.562, 104.316, 141.784, 242.095, 342.57, 611.497, 880.822, 1240.42, 1600.01, 2319.19, 4239.69, 6160.15", \
                        "38.8883, 67.4508, 105.544, 143.417, 243.6, 343.843, 612.089, 880.89, 1240.41, 1600.01, 2319.21, 4239.69, 6160.13", \
                        "40.2558, 68.4402, 106.456, 144.532, 245.415, 345.419, 613.26, 881.612, 1240.52, 1600.01, 2319.2, 4239.66, 6160.14", \
                        "45.8915, 71.9211, 109.081, 146.878, 248.29, 349.358, 616.679, 884.445, 1242.51, 1600.99, 2319.22, 4239.67, 6160.11", \
                        "53.6818, 77.6504, 112.83, 149.863, 250.601, 352.048, 620.949, 887.944, 1245.48, 1603.48, 2320.4, 4239.7, 6160.14", \
                        "74.8523, 96.4422, 127.138, 160.634, 257.628, 357.83, 628.237, 897.517, 1254.09, 1610.94, 2326.42, 4240.85, 6160.17", \
                        "97.6817, 118.687, 146.777, 177.121, 267.604, 365.412, 633.739, 904.401, 1263.77, 1620.4, 2333.97, 4245.79, 6161.4", \
                        "151.296, 174.378, 200.374, 226.619, 304.073, 391.8, 650.198, 917.759, 1278.5, 1639.54, 2356.22, 4261.92, 6173.52", \
                        "204.885, 231.115, 258.202, 282.831, 352.464, 431.066, 672.762, 934.97, 1292.19, 1652.58, 2374.57, 4282.12, 6189.97", \
                        "326.741, 361.335, 392.994, 419.143, 482.411, 548.811, 754.122, 992.187, 1334.86, 1688.61, 2405.37, 4331.13, 6238.05", \
                        "447.24, 489.457, 527.036, 556.028, 621.077, 682.064, 864.692, 1077.42, 1396.23, 1736.53, 2442.34, 4364.28, 6287.26");
                }
                fall_transition ("del_1_13_13") {
                    index_1("18.91885068, 31.26396831, 43.60908595, 72.06521304, 100.5213401, 166.114036, 231.7067318, 382.9033486, 534.0999654, 882.6154651, 1231.130965, 2034.479283, 2837.827602");
                    index_2("0.0005, 0.00133517, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.036039475, 0.04665575, 0.0678883, 0.12458615, 0.181284");
                    values("8.56358, 10.2386, 12.3566, 14.8475, 22.8055, 31.5209, 55.7512, 80.2718, 113.046, 145.822, 211.348, 386.454, 561.349", \
                        "13.0031, 15.7823, 17.877, 19.7604, 25.7511, 33.2744, 56.241, 80.3834, 113.067, 145.837, 211.373, 386.356, 561.329", \
                        "16.3177, 20.8308, 23.7046, 25.6331, 30.5799, 36.6603, 57.6047, 80.9682, 113.224, 145.846, 211.339, 386.373, 561.425", \
                        "22.1232, 29.5267, 35.7056, 39.1517, 44.2987, 48.825, 64.3352, 84.7103, 115.027, 146.707, 211.511, 386.46, 561.376", \
                        "27.058, 36.1016, 44.771, 50.6797, 58.4397, 62.9905, 75.5047, 92.011, 119.283, 149.327, 212.481, 386.457, 561.459", \
                        "37.7669, 48.9595, 60.6965, 70.0362, 86.9928, 95.4936, 107.596, 119.384, 138.738, 162.815, 219.478, 387.668, 561.45", \
                        "48.9733, 60.6661, 74.3218, 85.5537, 108.378, 123.34, 141.217, 152.189, 167.839, 186.414, 233.805, 392.09, 562.87", \
                        "74.1404, 88.1544, 102.661, 116.605, 146.828, 170.211, 210.934, 229.43, 244.705, 258.938, 291.739, 417.496, 575.014", \
                        "98.9343, 115.579, 131.294, 145.181, 179.967, 208.178, 264.305, 298.27, 321.895, 337.26, 365.643, 464.281, 601.666", \
                        "156.239, 176.584, 196.992, 213.443, 248.734, 283.537, 358.595, 415.88, 472.626, 507.242, 546.157, 622.642, 717.767", \
                        "212.584, 237.857, 260.236, 279.233, 318.177, 352.382, 439.294, 508.72, 583.889, 643.677, 715.307, 802.631, 880.231", \
                        "341.752, 375.057, 405.429, 427.753, 475.9, 515.274, 603.834, 691.734, 791.891, 876.345, 1015.71, 1210.44, 1295.52", \
                        "468.667, 511.082, 546.698, 574.31, 627.617, 672.683, 766.301, 855.103, 971.177, 1073.08, 1243.12, 1556.97, 1703.39");
                }
            }
        }
    }
}
