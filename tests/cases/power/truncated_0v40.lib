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
            "0, 1004.379239, 2008.758479, 4810.447936, 8921.822029, 15707.5851, 21251.62904, 30133.53482, 38824.48987, 45953.31695, 57537.66096, 67049.59625, 75347.86167, 82865.06311, 89857.95917, 96491.60894, 102878.2095, 109102.