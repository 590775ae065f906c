/* inv_1 alone, cut from the 0.40 V hd Liberty file that tavlo wrote for the sample run at 29275f6 */
library ("sky130_fd_sc_hd__tt_025C_0v40") {
    /* Written by tavlo from its own ngspice runs of the kit's transistor netlists. */
    /* Units, thresholds, slew derate and starting grids follow the kit's tt_025C_1v80 header; no table value is taken from it. */
    /* Device models: the kit's combined model library, section tt, with only the bins of the run's devices (build/sample/models), 25 C, 0.4 V. */
    /* Input edges are hd_fo4_rise and hd_fo4_fall, the edges of the library's inv_1 inside an FO4 chain whose side loads each drive four inv_1, measured at this corner. */
    /* Pin capacitances here are for timing: the charge that the pin draws until it crosses 50% of the swing, over half the swing. */
    /* Switching energy needs the full-swing charge over swing of tables/capacitance_sky130_fd_sc_hd.csv, which is 14.8% to 24.5% larger at this corner. */
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    default_operating_conditions : "tt_025C_0v40";
    operating_conditions ("tt_025C_0v40") {
        voltage : 0.4;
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
    lu_table_template ("del_1_10_8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
    }
    lu_table_template ("del_1_11_12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("del_1_12_12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("del_1_15_13") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("1602.030206, 2795.494346, 4878.053238, 8512.055635, 14853.28011, 25918.52537, 45227.04431, 78919.82693, 137712.7154, 240304.531");
        index_2("0, 0.001, 0.002, 0.005, 0.01, 0.02, 0.03, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.925, 0.95, 0.97, 0.98, 0.99, 0.995, 0.998, 0.999, 1");
        driver_waveform_name : "hd_fo4_rise";
        values("0, 3.528034809, 7.056069619, 17.33777106, 33.06272621, 61.28700469, 86.58805432, 132.4525068, 185.272228, 235.9751282, 336.1713168, 437.4763164, 541.0997388, 647.545589, 757.3178721, 870.61819, 988.0513486, 1110.121353, 1237.53381, 1371.195929, 1513.022928, 1666.542843, 1837.50133, 2039.506523, 2311.669208, 2783.921868, 3055.479747, 3253.049696, 3430.76185, 3572.387247, 3786.891763, 3967.426345, 4202.897468, 4384.742462, 4566.587456", \
            "0, 6.156314233, 12.31262847, 30.25388709, 57.69345909, 106.943973, 151.0935407, 231.1256258, 323.2944446, 411.7694748, 586.608799, 763.3829648, 944.2027086, 1129.947504, 1321.496824, 1519.202458, 1724.119774, 1937.128247, 2159.459138, 2392.6955, 2640.179332, 2908.066949, 3206.384347, 3558.87731, 4033.79298, 4857.859614, 5331.719915, 5676.473512, 5986.575854, 6233.707897, 6608.011803, 6923.039197, 7333.929198, 7651.243223, 7968.557248", \
            "0, 10.74258248, 21.48516496, 52.79211961, 100.6733444, 186.6140042, 263.6536671, 403.3072394, 564.1390456, 718.5253024, 1023.614645, 1332.080227, 1647.605221, 1971.724281, 2305.972062, 2650.962425, 3008.536956, 3380.23031, 3768.191003, 4175.181413, 4607.033229, 5074.489032, 5595.043886, 6210.133466, 7038.846971, 8476.818369, 9303.690289, 9905.274908, 10446.39413, 10877.63209, 11530.7811, 12080.49439, 12797.48504, 13351.18844, 13904.89183", \
            "0, 18.74548211, 37.49096423, 92.12065495, 175.6719467, 325.6358036, 460.0676896, 703.758957, 984.4056035, 1253.804961, 1786.176653, 2324.439782, 2875.021371, 3440.599345, 4023.851632, 4625.8494, 5249.806162, 5898.399843, 6575.37954, 7285.565519, 8039.1339, 8854.830165, 9763.18267, 10836.49542, 12282.57547, 14791.79214, 16234.65868, 17284.40568, 18228.64239, 18981.1396, 20120.86491, 21080.09801, 22331.22505, 23297.42075, 24263.61646", \
            "0, 32.71030037, 65.42060074, 160.7477618, 306.5422435, 568.2246464, 802.8042291, 1228.038134, 1717.758059, 2187.851805, 3116.824335, 4056.077246, 5016.825497, 6003.741988, 7021.499619, 8071.967551, 9160.753263, 10292.52966, 11473.83879, 12713.09188, 14028.04596, 15451.41131, 17036.45901, 18909.35735, 21432.72338, 25811.23073, 28328.98928, 30160.7661, 31808.43066, 33121.51557, 35110.30184, 36784.13463, 38967.31354, 40653.29588, 42339.27822", \
            "0, 57.07848663, 114.1569733, 280.4999915, 534.9069605, 991.5348535, 1400.869143, 2142.88947, 2997.435955, 3817.735349, 5438.764369, 7077.732343, 8754.209036, 10476.34852, 12252.30486, 14085.33969, 15985.23789, 17960.15352, 20021.5023, 22183.96153, 24478.5167, 26962.24627, 29728.10665, 32996.25772, 37399.45526, 45039.8184, 49433.23105, 52629.6263, 55504.75122, 57796.04475, 61266.41674, 64187.20444, 67996.78572, 70938.774, 73880.76229", \
            "0, 99.600236, 199.200472, 489.4640169, 933.3964974, 1730.198385, 2444.474364, 3739.277432, 5230.435251, 6661.832928, 9490.479631, 12350.42926, 15275.83048, 18280.91189, 21379.90209, 24578.49252, 27893.75752, 31339.92569, 34936.91707, 38710.34315, 42714.27264, 47048.30577, 51874.64863, 57577.47357, 65260.92035, 78593.12337, 86259.49582, 91837.10904, 96854.11521, 100852.3533, 106908.0476, 112004.734, 118652.3383, 123786.019, 128919.6998", \
            "0, 173.7994049, 347.5988099, 854.0999328, 1628.748709, 3019.143949, 4265.533967, 6524.926231, 9126.951608, 11624.69734, 16560.60044, 21551.12621, 26655.86302, 31899.63935, 37307.28369, 42888.72744, 48673.76478, 54687.22419, 60963.86555, 67548.38015, 74535.11623, 82097.8732, 90519.69579, 100470.9531, 113878.3358, 137142.6276, 150520.2161, 160252.9827, 169007.5071, 175984.3117, 186551.3156, 195444.8794, 207044.7483, 216002.8662, 224960.9841", \
            "0, 303.2747147, 606.5494294, 1490.378598, 2842.117326, 5268.315044, 7443.227998, 11385.79929, 15926.25502, 20284.74592, 28897.74781, 37606.06462, 46513.67624, 55663.90763, 65100.08376, 74839.53459, 84934.2501, 95427.55522, 106380.1049, 117869.8841, 130061.5276, 143258.3102, 157954.1364, 175318.7801, 198714.2581, 239309.7449, 262653.2329, 279636.6169, 294912.9976, 307087.3111, 325526.4138, 341045.4142, 361286.8351, 376918.4804, 392550.1257", \
            "0, 529.2052214, 1058.410443, 2600.665659, 4959.408932, 9193.050703, 12988.20815, 19867.87603, 27790.8342, 35396.26924, 50425.69753, 65621.44745, 81164.96081, 97131.83835, 113597.6808, 130592.7285, 148207.7023, 166518.203, 185630.0715, 205679.3893, 226953.4392, 249981.4264, 275625.1995, 305925.9784, 346750.3812, 417588.2801, 458321.962, 487957.4544, 514614.2774, 535858.087, 568033.7645, 595113.9517, 630434.6202, 657711.3693, 684988.1184");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("1602.030206, 2795.494346, 4878.053238, 8512.055635, 14853.28011, 25918.52537, 45227.04431, 78919.82693, 137712.7154, 240304.531");
        index_2("0, 0.001, 0.002, 0.005, 0.01, 0.02, 0.03, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.925, 0.95, 0.97, 0.98, 0.99, 0.995, 0.998, 0.999, 1");
        driver_waveform_name : "hd_fo4_fall";
        values("0, 20.38836048, 40.77672095, 97.64951596, 181.1082074, 318.8555623, 431.3966842, 611.6946131, 788.1163445, 932.8277151, 1167.983692, 1361.070883, 1529.521225, 1682.116387, 1824.068431, 1958.727967, 2088.372537, 2214.732193, 2339.055203, 2462.37084, 2585.55508, 2709.5058, 2834.770485, 2963.101089, 3096.687554, 3241.880712, 3325.317504, 3427.149809, 3543.435732, 3634.97531, 3819.149436, 4253.852933, 6574.315528, 7858.716539, 9143.117551", \
            "0, 35.57707351, 71.15414703, 170.3954574, 316.0283544, 556.3933301, 752.7741903, 1067.388633, 1375.239228, 1627.756201, 2038.096282, 2375.0276, 2668.968362, 2935.242313, 3182.944344, 3417.92117, 3644.147029, 3864.640815, 4081.580714, 4296.762777, 4511.715558, 4728.005822, 4946.588916, 5170.521946, 5403.626294, 5656.983972, 5802.578655, 5980.272953, 6183.188378, 6342.922177, 6664.300468, 7422.844946, 11471.98212, 13713.22311, 15954.4641", \
            "0, 62.08091922, 124.1618384, 297.3349289, 551.4599377, 970.8895638, 1313.568236, 1862.560941, 2399.750936, 2840.38543, 3556.416483, 4144.351462, 4657.269217, 5121.909223, 5554.141788, 5964.169256, 6358.926551, 6743.68155, 7122.235125, 7497.721329, 7872.807442, 8250.227423, 8631.648323, 9022.4047, 9429.164751, 9871.266249, 10125.32458, 10435.39576, 10789.47705, 11068.20771, 11629.00312, 12952.64034, 20018.26247, 23929.16033, 27840.0582", \
            "0, 108.3293299, 216.6586597, 518.8404746, 962.2809429, 1694.172978, 2292.136916, 3250.112612, 4187.492935, 4956.386825, 6205.839397, 7231.768184, 8126.794184, 8937.576966, 9691.809744, 10407.2953, 11096.13486, 11767.52072, 12428.08528, 13083.29737, 13737.81131, 14396.39778, 15061.96574, 15743.82382, 16453.60783, 17225.06159, 17668.3857, 18209.45056, 18827.31173, 19313.68831, 20292.25938, 22601.96636, 34931.26366, 41755.66237, 48580.06107", \
            "0, 189.0314102, 378.0628204, 905.3609645, 1679.151195, 2956.280701, 3999.70972, 5671.348388, 7307.048753, 8648.745379, 10829.0024, 12619.21716, 14181.01051, 15595.80198, 16911.91541, 18160.4161, 19362.42034, 20533.96839, 21686.63361, 22829.95893, 23972.066, 25121.27951, 26282.6755, 27472.49727, 28711.04893, 30057.21247, 30830.79965, 31774.9415, 32853.09057, 33701.80303, 35409.38, 39439.74895, 60954.00053, 72862.37025, 84770.73996", \
            "0, 329.854104, 659.708208, 1579.827551, 2930.068142, 5158.620574, 6979.372711, 9896.331721, 12750.57948, 15091.79958, 18896.28226, 22020.15297, 24745.43521, 27214.20363, 29510.78183, 31689.37784, 33786.83895, 35831.15493, 37842.52094, 39837.5891, 41830.53146, 43835.87435, 45862.47528, 47938.67835, 50099.91361, 52448.92834, 53798.81463, 55446.31364, 57327.65123, 58808.62884, 61788.2991, 68821.17124, 106362.8907, 127142.6364, 147922.382", \
            "0, 575.5854533, 1151.170907, 2756.751382, 5112.88045, 9001.637164, 12178.79468, 17268.80009, 22249.37626, 26334.73466, 32973.44207, 38424.50216, 43180.0374, 47487.96375, 51495.42337, 55297.00764, 58957.01396, 62524.28363, 66034.05659, 69515.3903, 72993.01455, 76492.27735, 80028.6348, 83651.54647, 87422.83676, 91521.79654, 93877.30737, 96752.14341, 100035.0207, 102619.2819, 107818.7166, 120090.8661, 185600.0333, 221860.0621, 258120.091", \
            "0, 1004.379239, 2008.758479, 4810.447936, 8921.822029, 15707.5851, 21251.62904, 30133.53482, 38824.48987, 45953.31695, 57537.66096, 67049.59625, 75347.86167, 82865.06311, 89857.95917, 96491.60894, 102878.2095, 109102.9874, 115227.4352, 121302.2574, 127370.6068, 133476.7147, 139647.5517, 145969.4232, 152550.2109, 159702.772, 163813.0672, 168829.5693, 174558.0911, 179067.5489, 188140.4054, 209554.9359, 323866.4549, 387139.1106, 450411.7662", \
            "0, 1752.611451, 3505.222902, 8394.086423, 15568.3101, 27409.26179, 37083.4511, 52582.10854, 67747.56272, 80187.15077, 100401.4813, 116999.5213, 131479.7439, 144597.0335, 156799.426, 168374.9446, 179519.3697, 190381.4192, 201068.3958, 211668.7772, 222257.8635, 232912.8376, 243680.7618, 254712.2367, 266195.5126, 278676.5157, 285848.8569, 294602.5016, 304598.5992, 312467.4669, 328299.3276, 365667.0368, 565137.1865, 675546.0604, 785954.9343", \
            "0, 3058.254071, 6116.508143, 14647.42739, 27166.23112, 47828.33435, 64709.50263, 91754.19196, 118217.4517, 139924.1573, 175197.5539, 204160.6324, 229428.1838, 252317.4581, 273610.2646, 293809.1951, 313255.8805, 332209.8289, 350858.2804, 369355.626, 387833.262, 406425.87, 425215.5728, 444465.1634, 464503.1331, 486282.1068, 498797.6256, 514072.4714, 531515.3598, 545246.2965, 572872.4154, 638077.9399, 986147.3292, 1178807.481, 1371467.633");
    }
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 0.4);
    voltage_map("VPWR", 0.4);
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 0.4;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;

    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 1.231584e-05;
            when : "!A";
        }
        leakage_power () {
            value : 4.554e-06;
            when : "A";
        }
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__inv";
        cell_leakage_power : 8.43492e-06;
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
            capacitance : 0.0011424475;
            rise_capacitance : 0.001132175;
            fall_capacitance : 0.00115272;
            max_transition : 240304.531;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("1602.030206, 2795.494346, 3836.773792, 4878.053238, 8512.055635, 11682.66787, 14853.28011, 25918.52537, 45227.04431, 62073.43562, 78919.82693, 108316.2712, 137712.7154, 189008.6232, 240304.531");
                    index_2("0.0005, 0.000917585, 0.00133517, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284");
                    values("-4.528522512e-05, -4.456559901e-05, -4.420803207e-05, -4.380305195e-05, -4.365780568e-05, -4.354370188e-05, -4.347927734e-05, -4.342874402e-05, -4.34369666e-05, -4.339245435e-05, -4.337221379e-05, -4.336590475e-05, -4.337163222e-05", \
                        "-4.648073427e-05, -4.5493831e-05, -4.492694716e-05, -4.423223339e-05, -4.395970224e-05, -4.363244886e-05, -4.357561084e-05, -4.351863248e-05, -4.347798457e-05, -4.342358329e-05, -4.340480582e-05, -4.339246131e-05, -4.33944355e-05", \
                        "-4.729029591e-05, -4.611582425e-05, -4.547506516e-05, -4.459356301e-05, -4.421003071e-05, -4.38171835e-05, -4.366782179e-05, -4.357440328e-05, -4.352553758e-05, -4.347216847e-05, -4.344074501e-05, -4.341799078e-05, -4.341717776e-05", \
                        "-4.801012471e-05, -4.668826796e-05, -4.593325154e-05, -4.492712649e-05, -4.445860587e-05, -4.393461886e-05, -4.378148007e-05, -4.359225314e-05, -4.356110559e-05, -4.348844408e-05, -4.347125819e-05, -4.34407408e-05, -4.343787395e-05", \
                        "-4.968701307e-05, -4.825299081e-05, -4.731254919e-05, -4.593475494e-05, -4.524513124e-05, -4.446556058e-05, -4.411748669e-05, -4.377410768e-05, -4.366245627e-05, -4.359394391e-05, -4.354818908e-05, -4.352147826e-05, -4.350875138e-05", \
                        "-5.067909938e-05, -4.921868836e-05, -4.823045464e-05, -4.670038294e-05, -4.586185289e-05, -4.486385551e-05, -4.440470567e-05, -4.393318559e-05, -4.376036685e-05, -4.363939671e-05, -4.360218904e-05, -4.359020564e-05, -4.356747502e-05", \
                        "-5.138229962e-05, -4.996686825e-05, -4.895521267e-05, -4.732238363e-05, -4.641389835e-05, -4.522947289e-05, -4.471316232e-05, -4.410369734e-05, -4.390603507e-05, -4.371345137e-05, -4.368256531e-05, -4.364140099e-05, -4.362818836e-05", \
                        "-5.275710009e-05, -5.153299894e-05, -5.059351971e-05, -4.891464842e-05, -4.785649489e-05, -4.635158349e-05, -4.559494911e-05, -4.471677803e-05, -4.43368703e-05, -4.396673153e-05, -4.384526491e-05, -4.38056552e-05, -4.378728138e-05", \
                        "-5.341941753e-05, -5.256067309e-05, -5.182120525e-05, -5.039015992e-05, -4.937927658e-05, -4.771999932e-05, -4.678615574e-05, -4.558678943e-05, -4.504564651e-05, -4.443904651e-05, -4.421779604e-05, -4.403120264e-05, -4.401460532e-05", \
                        "-5.328701546e-05, -5.267002752e-05, -5.212695644e-05, -5.097438899e-05, -5.008778937e-05, -4.851992844e-05, -4.754973662e-05, -4.620597524e-05, -4.556123632e-05, -4.48286989e-05, -4.453123865e-05, -4.426020508e-05, -4.419813554e-05", \
                        "-5.281535941e-05, -5.244195852e-05, -5.205721494e-05, -5.117100577e-05, -5.043823202e-05, -4.903453212e-05, -4.810359716e-05, -4.67124332e-05, -4.6004897e-05, -4.516794007e-05, -4.482379724e-05, -4.449024249e-05, -4.438698891e-05", \
                        "-5.152227536e-05, -5.14999579e-05, -5.138697912e-05, -5.096447143e-05, -5.051156779e-05, -4.947402553e-05, -4.868937255e-05, -4.736530755e-05, -4.662772241e-05, -4.569106371e-05, -4.528557053e-05, -4.486272243e-05, -4.472955034e-05", \
                        "-4.985903779e-05, -5.014724831e-05, -5.027796034e-05, -5.02921646e-05, -5.012213972e-05, -4.950033963e-05, -4.89151006e-05, -4.778140639e-05, -4.707521055e-05, -4.611559846e-05, -4.566975674e-05, -4.521065142e-05, -4.50386177e-05", \
                        "-4.641292269e-05, -4.717455168e-05, -4.768108752e-05, -4.841698767e-05, -4.873001829e-05, -4.887097079e-05, -4.869722386e-05, -4.804958843e-05, -4.751338498e-05, -4.66557835e-05, -4.621672011e-05, -4.57298941e-05, -4.55539518e-05", \
                        "-4.251025719e-05, -4.369582431e-05, -4.454109452e-05, -4.59473142e-05, -4.67293946e-05, -4.763728943e-05, -4.791533154e-05, -4.786315182e-05, -4.758933215e-05, -4.697210628e-05, -4.660008418e-05, -4.61577175e-05, -4.599417133e-05");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("1602.030206, 2795.494346, 3836.773792, 4878.053238, 8512.055635, 11682.66787, 14853.28011, 25918.52537, 45227.04431, 62073.43562, 78919.82693, 108316.2712, 137712.7154, 189008.6232, 240304.531");
                    index_2("0.0005, 0.000917585, 0.00133517, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284");
                    values("0.0001725842154, 0.0001739646211, 0.0001748923039, 0.0001764428255, 0.0001773672811, 0.0001786877348, 0.0001793084559, 0.0001798208246, 0.0001796994656, 0.0001801451745, 0.0001798381072, 0.0001787372474, 0.0001775777644", \
                        "0.0001706920326, 0.0001720984617, 0.0001730857214, 0.0001747374519, 0.0001757543208, 0.0001773046314, 0.0001781299512, 0.0001790772719, 0.0001792214749, 0.0001797280347, 0.0001795130678, 0.0001785342713, 0.0001773825449", \
                        "0.0001696188759, 0.000171031465, 0.000172017012, 0.0001736953814, 0.0001747687163, 0.0001763904166, 0.0001773185753, 0.0001784546005, 0.0001788046242, 0.0001793691029, 0.0001792429641, 0.0001783379303, 0.0001772315845", \
                        "0.0001688114354, 0.0001702191718, 0.0001712082596, 0.000172907755, 0.000173977513, 0.0001756835044, 0.000176624651, 0.0001779126412, 0.0001783972422, 0.0001790567229, 0.0001789912852, 0.0001781589585, 0.0001771047796", \
                        "0.0001669772799, 0.0001683559663, 0.0001693311651, 0.000171052225, 0.0001721468288, 0.0001738966588, 0.0001749303475, 0.0001763975999, 0.0001771473965, 0.0001775920273, 0.000178143963, 0.0001776232669, 0.0001766728555", \
                        "0.0001659950569, 0.0001673211848, 0.0001682846515, 0.0001699869961, 0.0001710804606, 0.0001728428504, 0.0001739017568, 0.000175452635, 0.0001762469855, 0.0001769871688, 0.0001774810178, 0.0001771234126, 0.0001763046906", \
                        "0.0001652874156, 0.0001665790412, 0.0001675058698, 0.0001691904493, 0.0001702791673, 0.00017203604, 0.0001730972303, 0.0001746815942, 0.0001754902334, 0.0001763987171, 0.000176418021, 0.0001766885184, 0.0001758953288", \
                        "0.0001639085832, 0.0001650148241, 0.000165853012, 0.0001674128442, 0.0001684609445, 0.0001701962386, 0.0001712446536, 0.0001728205215, 0.0001736766339, 0.0001747482654, 0.0001750340692, 0.0001752913874, 0.0001747129315", \
                        "0.0001631835065, 0.0001639882876, 0.0001646172184, 0.0001659080184, 0.0001668396358, 0.0001684186773, 0.0001694197836, 0.0001709593283, 0.0001717889792, 0.0001728557151, 0.0001731613396, 0.0001729818988, 0.0001726488281", \
                        "0.0001632635419, 0.0001638224821, 0.0001643044171, 0.0001653530143, 0.0001661096624, 0.0001675450074, 0.0001684608509, 0.0001699207459, 0.0001707428045, 0.0001716012702, 0.0001720225672, 0.0001717107098, 0.0001709566648", \
                        "0.0001636683919, 0.0001640262093, 0.0001643599986, 0.0001651475353, 0.0001657958349, 0.0001669956677, 0.0001678057389, 0.0001691812018, 0.0001699262113, 0.0001707847875, 0.0001710089961, 0.0001707997207, 0.0001699842295", \
                        "0.0001648989572, 0.0001648908961, 0.0001649938934, 0.0001653534364, 0.0001657028844, 0.0001665086014, 0.0001671763392, 0.0001682913649, 0.0001689764736, 0.0001697461563, 0.0001698750869, 0.0001694851056, 0.0001685535021", \
                        "0.0001665456285, 0.0001662110162, 0.0001660426847, 0.0001659484466, 0.0001660826851, 0.0001665249042, 0.0001668940994, 0.0001677605143, 0.0001683054117, 0.0001689811749, 0.0001690986627, 0.0001684126316, 0.0001676793983", \
                        "0.0001700031679, 0.0001691658056, 0.0001685972189, 0.0001677795984, 0.0001673847135, 0.0001671348613, 0.0001671704683, 0.0001674364075, 0.0001676588217, 0.0001680574659, 0.0001680696605, 0.0001670303511, 0.0001660483853", \
                        "0.0001739891251, 0.0001726659627, 0.0001717456073, 0.0001702333192, 0.0001693819927, 0.0001683460863, 0.0001678231382, 0.0001675081225, 0.0001675655881, 0.0001675038885, 0.0001673545023, 0.00016630241, 0.0001646408981");
                }
            }
            max_capacitance : 0.181284;
            max_transition : 533063;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_15_13") {
                    index_1("1602.030206, 2795.494346, 3836.773792, 4878.053238, 8512.055635, 11682.66787, 14853.28011, 25918.52537, 45227.04431, 62073.43562, 78919.82693, 108316.2712, 137712.7154, 189008.6232, 240304.531");
                    index_2("0.0005, 0.000917585, 0.00133517, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284");
                    values("4042.78, 4914, 5766.76, 7993.9, 10198.2, 16055.4, 21897.2, 37471.5, 53034.5, 94579.5, 136118, 247036, 357951", \
                        "4871.51, 5758.8, 6628.7, 8900.7, 11129.9, 16994.5, 22839.6, 38420.8, 53987.2, 95537.1, 137078, 247997, 358913", \
                        "5592.95, 6485.51, 7363.07, 9661.47, 11915.7, 17818, 23665.9, 39249, 54819.6, 96371.5, 137914, 248835, 359752", \
                        "6315.7, 7210.85, 8092.49, 10406.9, 12681.6, 18638.3, 24493, 40080.2, 55651.1, 97207.8, 138752, 249673, 360591", \
                        "8798.81, 9729.06, 10630.6, 12970.5, 15281.3, 21355.6, 27326, 42988.2, 58563, 100127, 141675, 252604, 363524", \
                        "10912.6, 11886.8, 12811.9, 15194.7, 17518.1, 23646.9, 29687.6, 45519, 61108.3, 102675, 144224, 255161, 366081", \
                        "12965.8, 14005, 14968.3, 17401.2, 19747.4, 25906.2, 31993.3, 47960, 63658.4, 105224, 146778, 257714, 368638", \
                        "19675.2, 21035, 22203.5, 24926.5, 27401.4, 33719.1, 39878.2, 56138.6, 72151.9, 114142, 155691, 266638, 377565", \
                        "30133.4, 32155.5, 33815.6, 37352.6, 40265.7, 47069, 53454.9, 69931.2, 86224, 129054, 171182, 282210, 393142", \
                        "38380.9, 41018.3, 43133.2, 47493.9, 50940.5, 58425.5, 65050.8, 81839.4, 98233.7, 141507, 184096, 295809, 406745", \
                        "46033.7, 49307, 51891.6, 57121.7, 61121.7, 69453.7, 76488.1, 93658.2, 110164, 153698, 196668, 309333, 420349", \
                        "58391.9, 62713.3, 66145.1, 72935.4, 77975.8, 87982.5, 95854.4, 113919, 130863, 174695, 218074, 332001, 444057", \
                        "69794.7, 75153.4, 79380, 87766.5, 93878.8, 105642, 114575, 133908, 151224, 195539, 239149, 354031, 467025", \
                        "88095.6, 95166.9, 100772, 111831, 119871, 134855, 145733, 167762, 186269, 231722, 275602, 391537, 505820", \
                        "104939, 113620, 120526, 134183, 144104, 162412, 175360, 200505, 220437, 267340, 311869, 428396, 543638");
                }
                cell_fall ("del_1_15_13") {
                    index_1("1602.030206, 2795.494346, 3836.773792, 4878.053238, 8512.055635, 11682.66787, 14853.28011, 25918.52537, 45227.04431, 62073.43562, 78919.82693, 108316.2712, 137712.7154, 189008.6232, 240304.531");
                    index_2("0.0005, 0.000917585, 0.00133517, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284");
                    values("2073.75, 2260.07, 2410.53, 2748.25, 3049.44, 3816.05, 4577.71, 6611.94, 8646.78, 14081.5, 19514.9, 34028, 48539.6", \
                        "2948.27, 3243.21, 3492.08, 3989.12, 4364.77, 5205.28, 5978.92, 8011.68, 10044.7, 15477.4, 20911.9, 35421.7, 49930.7", \
                        "3598.2, 3962.1, 4269.04, 4926.56, 5410.81, 6371.32, 7185.98, 9232.94, 11266.3, 16697.9, 22132.8, 36640.6, 51153.8", \
                        "4187.84, 4611.09, 4971.25, 5747.11, 6352.93, 7479.56, 8361.96, 10456.4, 12488, 17919.3, 23350.1, 37860.7, 52375.4", \
                        "6004.81, 6585.96, 7083.89, 8189.5, 9077.11, 10881.9, 12147.9, 14617.2, 16739.6, 22180, 27612.2, 42118, 56629.5", \
                        "7361.24, 8100.78, 8708.87, 10023.5, 11107.3, 13336.5, 15019.1, 18032.7, 20355.4, 25903.9, 31329.7, 45829.2, 60343.3", \
                        "8584.53, 9459.62, 10188.8, 11710.3, 12949.8, 15546.3, 17537.3, 21235.3, 23827.9, 29606.7, 35050.4, 49549.2, 64052.8", \
                        "12104.2, 13480.6, 14592.1, 16870.5, 18636.2, 22202.2, 25032.9, 30676, 34739.7, 42033.9, 47918.5, 62530.2, 77030.3", \
                        "16609.7, 18823.7, 20586.8, 24144, 26790.8, 32000.6, 35849.4, 43801.9, 49830.9, 61277.6, 68952.5, 85031.8, 99695.1", \
                        "19518.9, 22429.1, 24749.9, 29377.8, 32817.6, 39370.7, 44207.6, 53672.8, 61031.1, 75465.4, 85536.4, 103975, 119306", \
                        "21779.3, 25381.4, 28233.4, 33933.3, 38105.6, 46029.2, 51758.1, 62741.9, 71183.4, 88003.3, 100374, 122021, 138492", \
                        "24649.9, 29381.9, 33154.2, 40632.9, 46119.1, 56371.5, 63624.7, 77383.6, 87378.1, 107789, 123064, 151382, 170549", \
                        "26501.3, 32338.3, 36968.1, 46199.6, 52919.8, 65444.7, 74282.2, 90625, 102404, 125719, 143518, 177795, 200753", \
                        "28079, 35687.2, 41781.5, 53899.8, 62758.5, 79172.4, 90575.4, 111434, 126228, 154276, 175799, 218162, 248673", \
                        "28143, 37422.5, 44857.9, 59757, 70639.1, 90799.9, 104816, 130151, 147691, 180735, 205190, 254408, 290897");
                }
                rise_transition ("del_1_15_13") {
                    index_1("1602.030206, 2795.494346, 3836.773792, 4878.053238, 8512.055635, 11682.66787, 14853.28011, 25918.52537, 45227.04431, 62073.43562, 78919.82693, 108316.2712, 137712.7154, 189008.6232, 240304.531");
                    index_2("0.0005, 0.000917585, 0.00133517, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284");
                    values("3207.63, 4384.66, 5557.48, 8697.93, 11848.4, 20290.3, 28750.2, 51341.1, 73932.4, 134258, 194583, 355671, 516757", \
                        "3263, 4466.69, 5659.62, 8801.37, 11935.2, 20333, 28760.3, 51341.5, 73932.5, 134257, 194582, 355672, 516757", \
                        "3300.54, 4511.21, 5714.55, 8896.52, 12032, 20405.9, 28809.3, 51341.4, 73932.3, 134257, 194583, 355671, 516760", \
                        "3338.31, 4551.5, 5760.74, 8963.51, 12130.8, 20495.1, 28879.4, 51361.4, 73932.1, 134258, 194582, 355671, 516761", \
                        "3571.89, 4730.21, 5918.66, 9136.45, 12349.1, 20836.9, 29202.4, 51572.2, 74030.2, 134257, 194582, 355670, 516758", \
                        "3876.95, 4985.25, 6124.62, 9280.69, 12494.6, 21042.8, 29505.4, 51839.9, 74230.9, 134287, 194583, 355672, 516761", \
                        "4259.56, 5307.86, 6408.31, 9469.11, 12643.3, 21218.2, 29727.4, 52137.9, 74487.4, 134414, 194588, 355670, 516760", \
                        "5919.84, 6821.12, 7771.6, 10512.3, 13443.3, 21765.9, 30316.2, 53069.8, 75539.8, 135195, 195066, 355673, 516758", \
                        "9287.26, 10109.3, 10912.6, 13215.8, 15736.5, 23291.9, 31430, 54123.9, 76916.7, 137018, 196636, 356434, 516902", \
                        "12352.7, 13181.9, 13961.7, 16046.6, 18322, 25224.3, 32895.9, 55006.4, 77815.3, 138449, 198253, 357645, 517661", \
                        "15443.7, 16316.6, 17103.2, 19113.2, 21172.9, 27518.4, 34783.2, 56098.4, 78652.5, 139515, 199846, 359103, 518763", \
                        "20800.3, 21817.8, 22662.4, 24631.3, 26578.9, 32203.3, 38686.9, 58673.1, 80459.1, 141132, 201849, 361897, 521187", \
                        "26022.1, 27274.4, 28219.6, 30280.5, 32144.9, 37342.7, 43302.2, 61989.6, 82814.3, 142586, 203571, 364761, 523912", \
                        "34856.5, 36520.5, 37780.3, 40161.1, 42082.9, 46979.6, 52161.9, 68833.6, 88305.6, 145681, 206126, 368419, 528960", \
                        "43292, 45476.6, 47042.8, 49957.1, 52049.1, 56847.3, 61758.2, 76913.2, 94830.3, 149678, 209037, 371501, 533063");
                }
                fall_transition ("del_1_15_13") {
                    index_1("1602.030206, 2795.494346, 3836.773792, 4878.053238, 8512.055635, 11682.66787, 14853.28011, 25918.52537, 45227.04431, 62073.43562, 78919.82693, 108316.2712, 137712.7154, 189008.6232, 240304.531");
                    index_2("0.0005, 0.000917585, 0.00133517, 0.00245025, 0.00356533, 0.006542975, 0.00952062, 0.01747191, 0.0254232, 0.04665575, 0.0678883, 0.12458615, 0.181284");
                    values("822.495, 938.552, 1049.42, 1362.9, 1719.9, 2785.68, 3905.85, 6956.15, 10015.8, 18190.6, 26361.5, 48186.6, 70010.7", \
                        "1250.3, 1430.1, 1560.38, 1850.56, 2133.79, 3002.59, 4024.46, 6977.59, 10017.8, 18189.5, 26362.9, 48189.1, 70015.4", \
                        "1524.65, 1786.12, 1979.02, 2318.54, 2595.25, 3355.43, 4247.05, 7053.04, 10041.8, 18190.9, 26362.6, 48189.3, 70014.3", \
                        "1775.96, 2073.23, 2327.31, 2776.97, 3073.87, 3794.46, 4585.66, 7192.08, 10104, 18193.3, 26363.4, 48189.1, 70012.6", \
                        "2566.15, 2957.69, 3302.41, 4042.52, 4605.96, 5488.49, 6178.7, 8196.39, 10673.5, 18331.3, 26388.5, 48188.8, 70013.9", \
                        "3259.64, 3667.5, 4052.36, 4933.22, 5635.88, 6922.48, 7689.31, 9532.63, 11635.5, 18691.1, 26526, 48194.4, 70013.5", \
                        "3954.7, 4387.69, 4784.33, 5747.83, 6552.2, 8167.68, 9164.97, 11011.1, 12921.3, 19283.2, 26819.3, 48226.8, 70020", \
                        "6357.01, 6892.13, 7367.92, 8421.78, 9390.66, 11605, 13340.9, 16285, 18135.3, 23121.1, 29141.3, 48904.3, 70194.3", \
                        "10486.4, 11202.7, 11787, 13069, 14152.2, 16655.6, 18931.6, 23721, 27011.3, 32209.1, 36996.7, 52694.2, 72058.1", \
                        "14024.8, 14875.2, 15568.9, 17026.8, 18233.5, 20874.8, 23310.9, 28909.9, 33279.9, 40336.5, 45069.6, 58708.8, 75588.3", \
                        "17471.3, 18502.2, 19295.7, 20964.8, 22242.2, 25146.9, 27571.6, 33643.5, 38659.6, 47926.2, 53282.7, 66034.6, 80936.2", \
                        "23332.5, 24639.9, 25660.2, 27650.6, 29202.4, 32373.4, 35075.6, 41400.4, 47173.3, 59176.9, 66969.6, 80031.4, 93142.6", \
                        "28949.1, 30615.6, 31839.7, 34241.4, 35968.8, 39489, 42416.9, 48919.1, 55085.6, 68758.5, 78906.1, 94416.4, 106818", \
                        "38299.8, 40570.4, 42269.3, 45364.3, 47578.7, 51769.6, 54935.1, 62138.9, 68352.2, 83869.4, 96476, 118649, 131887", \
                        "47059.7, 50064.4, 52215.6, 56162.6, 58818.1, 63697.8, 67382.6, 75088.8, 81551.8, 97849.5, 112105, 140077, 156625");
                }
            }
        }
    }
}
