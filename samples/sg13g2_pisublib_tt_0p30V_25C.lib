library (sg13g2_pisublib_tt_0p30V_25C) {
  comment : "pisublib: characterised with ngspice, cornerMOSlv mos_tt, 0.3 V, 25 C, plain (not extracted) kit netlists; the index grid holds every value of the shipped TIMING_DELAY_7x7ds1 grid (its input transitions scaled) and values inserted where a measured interpolation error needed them; min_capacitance on an output is the load below which its delays change sign (measured); input-transition index = shipped index x 4000: the greater ratio of sg13g2_inv_1 output transitions at 0.3 V and 1.2 V driving 0.3 pF from a 0.0186 ns input (fall 3539.66 ns at 0.3 V, rise 1435.39 ns at 0.3 V, fall 0.895306 ns at 1.2 V, rise 1.20559 ns at 1.2 V), rounded up to two significant digits";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.3;
  operating_conditions (sg13g2_pisublib_tt_0p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.3;
  }
  default_operating_conditions : sg13g2_pisublib_tt_0p30V_25C;
  lu_table_template (TIMING_DELAY_16x12_0p30V) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("74.4, 112.3, 169.6, 256, 386.4, 518.6, 696, 957.6, 1317.6, 1838, 2563.2, 3599, 5052, 7118, 8449, 10029.6");
    index_2 ("0.001, 0.002199, 0.002955, 0.003972, 0.007173, 0.01296, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.003181396184;
      rise_capacitance : 0.003178722654;
      fall_capacitance : 0.003181396184;
      max_transition : 10029.6;
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      max_capacitance : 0.3;
      min_capacitance : 0.002199;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_16x12_0p30V) {
          index_1 ("74.4, 112.3, 169.6, 256, 386.4, 518.6, 696, 957.6, 1317.6, 1838, 2563.2, 3599, 5052, 7118, 8449, 10029.6");
          index_2 ("0.001, 0.002199, 0.002955, 0.003972, 0.007173, 0.01296, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "60.78145164, 65.45924912, 68.28116834, 72.03995907, 83.6873163, 104.515216, 141.8768205, 197.5769034, 289.5900786, 443.5752248, 699.9666217, 1127.222641", \
            "81.02693166, 88.01906547, 91.48299843, 95.41020831, 107.0880157, 127.9318853, 165.328731, 221.055907, 313.1072937, 467.132052, 723.6678299, 1151.099039", \
            "106.2880165, 117.0640003, 122.399156, 128.4489245, 142.5051202, 163.3973812, 200.7967648, 256.554196, 348.6422468, 502.7176552, 759.3753897, 1187.005255", \
            "136.5757665, 153.0269862, 161.1847676, 170.4349508, 191.9279771, 216.8887558, 254.327937, 310.0888686, 402.2094022, 556.3291452, 813.0753954, 1240.770443", \
            "171.1474225, 195.9106025, 208.2545229, 222.2806061, 254.9168688, 292.7397479, 335.1769623, 390.9241869, 483.058102, 637.210746, 894.01923, 1321.880627", \
            "197.3771142, 230.1814467, 246.6162648, 265.3456749, 309.1050373, 359.927687, 415.8648791, 472.985695, 565.0453878, 719.2155722, 976.0462031, 1403.971024", \
            "223.4273126, 266.3470543, 288.0216035, 312.8154709, 371.0539607, 439.1011038, 514.1684299, 583.0336564, 675.1581584, 829.2576661, 1086.107747, 1514.082124", \
            "249.3059446, 305.7829041, 334.5887832, 367.7925738, 446.481165, 539.2360205, 642.178205, 736.7849501, 837.5447165, 991.5711815, 1248.429662, 1676.42196", \
            "269.4512499, 342.3537003, 380.0122658, 423.751952, 528.690743, 654.1100865, 794.514102, 924.2115541, 1058.129597, 1215.217433, 1471.814883, 1899.819411", \
            "279.5885901, 372.6492455, 421.4252841, 478.645511, 617.9950124, 787.6757997, 980.4001317, 1159.871521, 1345.923759, 1538.245242, 1794.876279, 2222.753926", \
            "271.8457146, 388.1393989, 449.913239, 523.1508019, 704.6387322, 930.6833086, 1192.385884, 1439.154333, 1696.775921, 1963.73532, 2245.351024, 2672.858256", \
            "235.8849664, 378.808465, 455.8730733, 548.0363642, 780.7718881, 1078.170328, 1430.920385, 1769.343879, 2126.470753, 2498.858518, 2879.408449, 3316.519136", \
            "157.8501612, 330.4289285, 424.6217969, 538.2942044, 830.5051831, 1213.854414, 1681.227341, 2139.82317, 2630.854811, 3147.898575, 3678.918218, 4218.667386", \
            "16.12052419, 221.919073, 335.3740241, 473.4302545, 833.909278, 1319.260368, 1928.669573, 2542.360415, 3212.815487, 3928.467338, 4669.708426, 5425.946397", \
            "-86.9623606, 136.7134808, 260.6004892, 411.8211937, 809.5390182, 1351.531973, 2042.148826, 2747.51858, 3526.770784, 4365.898032, 5240.11822, 6134.340812", \
            "-217.4374001, 24.994294, 159.6958119, 324.9004054, 762.0910594, 1364.348569, 2142.861172, 2949.657738, 3852.297756, 4833.572818, 5862.686023, 6919.562606" \
          );
        }
        rise_transition (TIMING_DELAY_16x12_0p30V) {
          index_1 ("74.4, 112.3, 169.6, 256, 386.4, 518.6, 696, 957.6, 1317.6, 1838, 2563.2, 3599, 5052, 7118, 8449, 10029.6");
          index_2 ("0.001, 0.002199, 0.002955, 0.003972, 0.007173, 0.01296, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "16.18276137, 20.14136819, 23.06915524, 27.338001, 42.14949125, 69.68408945, 119.3539994, 193.572413, 316.326237, 521.8582615, 864.4021276, 1435.325975", \
            "24.62157273, 26.59711494, 28.42904982, 31.46094256, 43.47047645, 69.68132795, 119.3531597, 193.5708009, 316.3261649, 521.8594219, 864.4168747, 1435.336112", \
            "38.81084366, 41.08853098, 42.15584798, 43.40037317, 50.90895892, 71.9621451, 119.3520601, 193.5698284, 316.3229549, 521.8485219, 864.405024, 1435.335877", \
            "60.75751589, 63.93860613, 65.39253597, 66.94835874, 70.35636579, 83.37486979, 122.0916803, 193.5714883, 316.315125, 521.8523394, 864.4101727, 1435.344115", \
            "93.92187586, 98.66116567, 100.7823954, 102.999098, 107.5162481, 112.5869937, 137.7807351, 197.1866511, 316.3114386, 521.845442, 864.4017259, 1435.338124", \
            "126.7399443, 133.416704, 136.3516779, 139.378421, 145.3656628, 150.8784455, 163.6640696, 210.3916199, 317.4779484, 521.8358897, 864.4011641, 1435.342016", \
            "168.8994987, 178.7086953, 182.9653648, 187.3185788, 195.7917202, 203.221131, 209.6465713, 239.3962694, 328.9008243, 521.8481675, 864.4015268, 1435.339908", \
            "227.0711393, 242.2005781, 248.8375598, 255.6161618, 268.6492564, 279.7432502, 288.3335236, 299.3025684, 362.8405503, 529.1614392, 864.3808123, 1435.31321", \
            "300.150343, 323.3624625, 333.7360549, 344.5159837, 365.3977721, 383.0453283, 396.2015353, 404.4074383, 434.0382953, 563.4632408, 865.9635196, 1435.319069", \
            "394.8622583, 430.02937, 446.2004619, 463.392304, 497.6723161, 527.4146769, 549.5699367, 562.7589431, 572.3737692, 649.0614695, 897.3716137, 1435.309104", \
            "511.9733622, 562.9406165, 587.1727936, 613.5474691, 668.4173197, 718.6161191, 757.1286199, 780.0822384, 795.1583968, 818.8220553, 991.9399393, 1454.149463", \
            "660.1541632, 731.0597607, 766.1758795, 805.0987115, 889.9492258, 972.8162671, 1040.765728, 1082.476833, 1109.808183, 1127.020548, 1200.049228, 1553.42321", \
            "845.3202027, 940.1765849, 988.2665242, 1043.130235, 1167.940407, 1298.718804, 1414.201147, 1490.057693, 1541.292391, 1573.412614, 1593.91268, 1796.428304", \
            "1082.565439, 1204.944068, 1268.601934, 1342.678016, 1518.325219, 1714.781433, 1903.453104, 2037.258208, 2133.723591, 2196.302148, 2233.448988, 2288.561511", \
            "1225.282644, 1362.520532, 1435.002027, 1520.070288, 1724.526347, 1961.0061, 2196.762547, 2371.606565, 2502.311837, 2589.35233, 2641.717851, 2673.004891", \
            "1387.663292, 1540.707587, 1622.566404, 1718.999773, 1955.178044, 2236.018137, 2527.052969, 2751.983058, 2927.101487, 3047.849846, 3121.533938, 3164.24343" \
          );
        }
        cell_fall (TIMING_DELAY_16x12_0p30V) {
          index_1 ("74.4, 112.3, 169.6, 256, 386.4, 518.6, 696, 957.6, 1317.6, 1838, 2563.2, 3599, 5052, 7118, 8449, 10029.6");
          index_2 ("0.001, 0.002199, 0.002955, 0.003972, 0.007173, 0.01296, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "77.10554104, 87.35621246, 93.73296652, 102.2318803, 128.619099, 175.652294, 259.7087514, 384.706827, 590.9799638, 935.8968416, 1510.495264, 2468.005179", \
            "100.887227, 111.0000148, 117.3235813, 125.7477433, 152.0712347, 199.1295047, 283.3004613, 408.4448561, 614.898601, 960.0347864, 1534.177192, 2490.864252", \
            "136.5380293, 147.0739, 153.3099525, 161.6811522, 187.844215, 234.8449691, 319.0631217, 444.3249239, 650.9288853, 996.2821914, 1571.343077, 2529.025285", \
            "183.7553076, 199.527899, 207.3622681, 216.2123174, 242.2094901, 289.017424, 373.1893465, 498.5053058, 705.234604, 1050.806048, 1625.901278, 2584.093536", \
            "244.6390589, 268.2383299, 280.0199421, 293.4200292, 324.6226661, 371.2502907, 455.1830996, 580.4675846, 787.2677312, 1132.965428, 1708.579448, 2666.904764", \
            "298.1768592, 329.2961404, 344.9234061, 362.749807, 404.4759426, 454.8173864, 538.5602732, 663.7350886, 870.5053968, 1216.288587, 1792.047853, 2750.673303", \
            "361.5500693, 402.0910862, 422.612479, 446.1363136, 501.5017644, 566.3319063, 650.7907674, 775.6668263, 982.3581479, 1328.15576, 1904.0382, 2863.144127", \
            "443.3734149, 496.5139702, 523.6922013, 555.059375, 629.6049863, 717.7764234, 816.4524584, 941.111758, 1147.500885, 1493.221033, 2069.126847, 3028.363792", \
            "541.6760848, 610.0432447, 645.4542566, 686.6213404, 785.7309543, 904.5356761, 1038.005415, 1169.16176, 1375.123413, 1720.582175, 2296.440724, 3255.839243", \
            "666.0997985, 753.1939107, 798.9079404, 852.5976824, 983.7760056, 1144.093757, 1326.786689, 1497.375153, 1704.905875, 2049.637252, 2625.216732, 3584.582898", \
            "819.1264573, 927.800044, 985.6157535, 1054.190935, 1224.609418, 1437.536823, 1684.990201, 1919.079645, 2164.629925, 2508.913084, 3083.741402, 4042.854891", \
            "1014.277735, 1147.859193, 1219.860753, 1306.103303, 1524.168194, 1803.620564, 2136.261218, 2456.591108, 2795.372197, 3165.686324, 3739.356693, 4697.785173", \
            "1261.944321, 1423.390897, 1511.408274, 1617.793515, 1891.246046, 2250.773904, 2690.446743, 3123.366578, 3588.397509, 4079.12579, 4660.821684, 5617.368777", \
            "1584.935833, 1777.607087, 1883.789592, 2013.062067, 2350.456525, 2805.102149, 3377.128029, 3955.034066, 4588.453948, 5266.495515, 5971.112631, 6926.431254", \
            "1781.751479, 1991.385854, 2107.350007, 2249.046437, 2621.366376, 3128.870084, 3776.530323, 4440.065548, 5175.420739, 5969.740377, 6799.10264, 7770.976961", \
            "2007.836459, 2235.140128, 2361.484969, 2516.311396, 2925.69275, 3489.737399, 4219.334272, 4977.39826, 5828.125838, 6756.014359, 7731.760265, 8773.262001" \
          );
        }
        fall_transition (TIMING_DELAY_16x12_0p30V) {
          index_1 ("74.4, 112.3, 169.6, 256, 386.4, 518.6, 696, 957.6, 1317.6, 1838, 2563.2, 3599, 5052, 7118, 8449, 10029.6");
          index_2 ("0.001, 0.002199, 0.002955, 0.003972, 0.007173, 0.01296, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "31.3708241, 45.44044111, 54.31062359, 66.24311223, 103.8016317, 171.6981657, 294.1986756, 477.2276795, 779.9599528, 1286.830459, 2131.592106, 3539.606799", \
            "33.53971707, 45.85099739, 54.31200239, 66.24122365, 103.7992196, 171.7001005, 294.1907913, 477.2298039, 779.9503288, 1286.831452, 2131.638203, 3539.557347", \
            "42.66636295, 51.57578313, 58.3462366, 68.36181552, 103.8003814, 171.6995321, 294.1905337, 477.2289586, 779.9500372, 1286.826076, 2131.620099, 3539.647633", \
            "64.05074499, 68.24340324, 72.50022863, 79.62962374, 108.3352454, 171.703166, 294.1889459, 477.2330265, 779.9612997, 1286.830763, 2131.594246, 3539.596116", \
            "98.21066457, 103.0092152, 105.1184145, 108.0631767, 126.7899396, 178.4324421, 294.1882389, 477.2158274, 779.9446253, 1286.813443, 2131.597945, 3539.631146", \
            "131.8079012, 138.662996, 141.632482, 144.7161738, 154.8662104, 194.812587, 297.5174221, 477.2312474, 779.9572473, 1286.808587, 2131.608416, 3539.535571", \
            "174.8281177, 184.9455764, 189.3155372, 193.8158967, 202.4966794, 227.2652323, 312.6090111, 478.0510657, 779.9576524, 1286.817112, 2131.561063, 3539.574437", \
            "234.0258291, 249.6338059, 256.4522824, 263.4739819, 277.0141155, 290.5533588, 350.9759183, 492.8586616, 779.9473865, 1286.83052, 2131.584916, 3539.597934", \
            "308.4557007, 332.2039336, 342.8853973, 353.9556101, 375.6662463, 394.1377643, 425.8573075, 536.0669531, 789.761562, 1286.79386, 2131.6197, 3539.590331", \
            "405.208103, 440.8811193, 457.3900334, 474.9129616, 510.2772658, 541.4003073, 564.8301409, 631.2947619, 837.3901327, 1289.967084, 2131.586764, 3539.494077", \
            "525.3102079, 576.6538022, 601.2191877, 627.9619602, 683.9546887, 735.9168235, 776.6212797, 808.1729089, 950.5312331, 1334.681826, 2131.570798, 3539.550096", \
            "678.0513383, 749.3014516, 784.541257, 823.7820181, 909.6355339, 994.5312101, 1065.300097, 1109.796306, 1177.035582, 1465.88578, 2162.825077, 3539.481636", \
            "869.6710623, 964.820921, 1013.113315, 1068.034588, 1193.613948, 1326.158653, 1445.001118, 1524.744285, 1580.00873, 1743.202173, 2302.965227, 3550.619817", \
            "1115.787039, 1238.793914, 1302.778379, 1377.17928, 1552.86813, 1750.818817, 1942.666983, 2081.30993, 2183.726032, 2263.391812, 2636.914533, 3685.484821", \
            "1263.897051, 1402.453679, 1475.033038, 1560.149815, 1765.342659, 2002.848931, 2241.596429, 2421.420898, 2558.726589, 2652.851816, 2913.315985, 3835.791467", \
            "1432.824437, 1587.411056, 1669.620302, 1766.345377, 2003.020421, 2284.545659, 2578.370387, 2808.046369, 2990.880613, 3120.119737, 3290.27533, 4067.414331" \
          );
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (A) {
      direction : "input";
      capacitance : 0.003181476802;
      rise_capacitance : 0.003181476802;
      fall_capacitance : 0.003180866202;
      max_transition : 10029.6;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003097184304;
      rise_capacitance : 0.003097184304;
      fall_capacitance : 0.003036217108;
      max_transition : 10029.6;
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      max_capacitance : 0.3;
      min_capacitance : 0.002199;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_16x12_0p30V) {
          index_1 ("74.4, 112.3, 169.6, 256, 386.4, 518.6, 696, 957.6, 1317.6, 1838, 2563.2, 3599, 5052, 7118, 8449, 10029.6");
          index_2 ("0.001, 0.002199, 0.002955, 0.003972, 0.007173, 0.01296, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "64.48920348, 68.99073652, 71.7894551, 75.52174467, 87.11996681, 107.8987328, 145.2002365, 200.8199165, 292.7207818, 446.4854883, 702.5337709, 1129.285182", \
            "86.65285116, 92.24468486, 95.1363403, 98.87355465, 110.5158585, 131.3131819, 168.6489511, 224.297718, 316.2315942, 470.0547247, 726.2776448, 1153.116588", \
            "114.8559881, 123.4969525, 127.9730305, 133.1816791, 145.9024455, 166.7609312, 204.1017825, 259.7797735, 351.7423685, 505.6197283, 761.9298946, 1189.028452", \
            "149.4725934, 162.7030443, 169.5661484, 177.5507084, 196.7760031, 220.2093864, 257.5908754, 313.2858344, 405.2782856, 559.195092, 815.6033297, 1242.739154", \
            "190.2546445, 210.27996, 220.7032982, 232.8426233, 262.1137198, 297.3105334, 338.3852429, 394.0607588, 486.0768394, 640.0291454, 896.4996062, 1323.806616", \
            "222.3613045, 249.0436801, 262.9704113, 279.2336487, 318.55084, 365.938326, 419.4776812, 476.0621232, 568.0037593, 721.9701933, 978.4651523, 1405.839602", \
            "255.6628659, 290.8271014, 309.2830369, 330.8877477, 383.379767, 446.9392113, 518.8659099, 586.0267523, 678.0248047, 831.9383926, 1088.448135, 1515.864401", \
            "290.9728176, 337.7318108, 362.4410512, 391.5403241, 462.7203439, 549.5748807, 648.3804447, 740.6142394, 840.3041107, 994.1284691, 1250.650546, 1678.090791", \
            "322.1168344, 383.1957677, 415.8001432, 454.412881, 549.7783248, 667.5140714, 802.5903571, 929.2030764, 1061.091737, 1217.608104, 1473.869579, 1901.328251", \
            "345.0179566, 424.0968665, 466.7598156, 517.7064546, 645.1343148, 804.9758901, 990.709069, 1166.242173, 1349.681987, 1540.390694, 1796.686215, 2224.036338", \
            "350.8986698, 451.0196019, 505.7155996, 571.5498609, 738.6882694, 952.5308065, 1205.26597, 1446.941643, 1701.273029, 1966.224407, 2246.836195, 2673.789645", \
            "329.021341, 453.6892269, 522.5716805, 606.2570173, 822.1286039, 1104.794367, 1446.499824, 1778.507352, 2131.557835, 2501.478649, 2880.548203, 3316.97266", \
            "264.2218014, 416.5222209, 501.6039551, 605.7478334, 878.6352142, 1244.841053, 1698.97004, 2149.677956, 2635.823073, 3150.184922, 3679.519893, 4218.447007", \
            "133.9712641, 317.4059813, 420.6716801, 548.122384, 887.0984091, 1352.894348, 1947.021843, 2551.454035, 3216.267227, 3928.88668, 4668.634189, 5424.435497", \
            "35.35988309, 235.5066109, 348.7456863, 488.9323974, 864.0428525, 1385.291325, 2059.633275, 2755.060759, 3528.508223, 4364.612395, 5237.372747, 6131.528942", \
            "-91.8528038, 125.9299839, 249.6881943, 403.1557516, 816.5786915, 1397.104055, 2158.354133, 2954.934872, 3851.249193, 4829.746545, 5857.739643, 6915.004112" \
          );
        }
        rise_transition (TIMING_DELAY_16x12_0p30V) {
          index_1 ("74.4, 112.3, 169.6, 256, 386.4, 518.6, 696, 957.6, 1317.6, 1838, 2563.2, 3599, 5052, 7118, 8449, 10029.6");
          index_2 ("0.001, 0.002199, 0.002955, 0.003972, 0.007173, 0.01296, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "19.08902162, 23.7153782, 26.90906369, 31.43166367, 46.54068519, 74.06226945, 123.7135742, 197.9023679, 320.6008944, 526.0452563, 868.442447, 1439.120502", \
            "25.95448442, 28.78958385, 31.0707549, 34.53871926, 47.32601286, 74.06178351, 123.7082435, 197.9015659, 320.6003705, 526.0451751, 868.4577264, 1439.132013", \
            "40.5937676, 42.25764907, 43.14560151, 44.92387952, 53.71182291, 75.76031241, 123.7113344, 197.9010632, 320.5914238, 526.03437, 868.4479945, 1439.134457", \
            "63.46830146, 65.70388312, 66.80717878, 68.0364765, 71.59732742, 86.16635542, 125.9703796, 197.8910276, 320.5951948, 526.0360732, 868.4499593, 1439.141956", \
            "98.34372076, 101.592282, 103.1409074, 104.8379841, 108.5118167, 113.9609187, 140.7734982, 201.0758423, 320.5943604, 526.0371252, 868.4399598, 1439.134776", \
            "133.252943, 137.7830889, 139.8903841, 142.1829489, 146.9719721, 151.7098387, 165.8664011, 213.8028761, 321.5940335, 526.0303421, 868.4436989, 1439.13773", \
            "178.7273877, 185.3757699, 188.4362276, 191.7113499, 198.3836487, 204.6495375, 210.8876016, 242.1673361, 332.6592, 526.0355224, 868.4397982, 1439.135682", \
            "242.3462717, 252.7961782, 257.6386495, 262.7544061, 273.061441, 282.2761446, 289.8396353, 301.3861734, 366.1614567, 533.1584688, 868.4266219, 1439.111304", \
            "323.4773094, 339.9840065, 347.7659267, 356.0162597, 372.7472425, 387.5006114, 398.9520275, 406.2998052, 436.9610676, 567.2181854, 870.0975977, 1439.114387", \
            "429.8097674, 455.845687, 468.2847802, 481.8285922, 509.8978374, 535.2127129, 554.5012588, 566.178973, 575.1760678, 652.7322441, 901.3697357, 1439.08733", \
            "562.1148738, 601.2198176, 620.5709264, 642.0250099, 688.0308487, 731.5917885, 765.7434676, 786.1631208, 799.4875388, 822.8632151, 996.2788928, 1458.126521", \
            "729.6057727, 786.0633082, 814.7657559, 847.3840162, 920.386953, 993.9441469, 1055.254163, 1093.090779, 1117.571748, 1132.775058, 1205.460577, 1558.186798", \
            "937.9197763, 1015.724985, 1056.351916, 1103.403447, 1213.184219, 1331.329924, 1437.702266, 1507.812392, 1554.802692, 1583.59129, 1601.597297, 1802.738576", \
            "1202.520404, 1305.535965, 1360.470548, 1425.51982, 1583.050178, 1763.597809, 1940.041236, 2066.078861, 2156.216711, 2213.664518, 2246.514667, 2298.679545", \
            "1360.679944, 1477.492971, 1540.638679, 1615.920676, 1800.901806, 2019.951315, 2241.762013, 2407.617904, 2531.087515, 2611.97662, 2659.080777, 2686.083232", \
            "1539.472697, 1671.23961, 1742.92547, 1829.000041, 2044.432722, 2306.262571, 2582.114601, 2796.747509, 2963.431721, 3076.970116, 3144.351271, 3181.691163" \
          );
        }
        cell_fall (TIMING_DELAY_16x12_0p30V) {
          index_1 ("74.4, 112.3, 169.6, 256, 386.4, 518.6, 696, 957.6, 1317.6, 1838, 2563.2, 3599, 5052, 7118, 8449, 10029.6");
          index_2 ("0.001, 0.002199, 0.002955, 0.003972, 0.007173, 0.01296, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "136.6037548, 162.0462667, 177.8872975, 199.0290319, 264.7514436, 382.0132244, 591.6479609, 903.3765957, 1417.681119, 2277.844401, 3712.589798, 6105.586226", \
            "154.9180851, 180.1501029, 195.9165469, 216.9911112, 282.6826065, 400.0963603, 610.0828129, 922.2409556, 1437.034075, 2297.576763, 3730.883792, 6122.598508", \
            "183.8736474, 208.7750857, 224.3861008, 245.317136, 310.7614351, 428.1135301, 638.2863126, 950.778713, 1466.056954, 2327.21041, 3760.50135, 6148.365924", \
            "229.050192, 253.3761347, 268.7457954, 289.4267472, 354.3894873, 471.352551, 681.4253463, 994.0843095, 1509.737666, 2371.557596, 3806.185032, 6193.525793", \
            "295.6075294, 322.6208402, 337.5230376, 357.737375, 421.8185493, 537.9843098, 747.5333399, 1060.053734, 1575.866431, 2438.125989, 3873.499127, 6263.339564", \
            "355.1032582, 387.9699982, 406.0768179, 428.2114644, 491.3929022, 606.6967865, 815.4140004, 1127.54254, 1643.23196, 2505.646974, 3941.45835, 6332.531988", \
            "426.4921491, 466.8894716, 488.996302, 515.8243782, 586.1540011, 699.9338337, 907.4657205, 1218.836712, 1734.106306, 2596.419459, 4032.505308, 6424.212566", \
            "519.6615852, 570.4231798, 598.1283182, 631.6301591, 718.5933593, 839.2704389, 1044.824938, 1354.648545, 1868.958997, 2730.766846, 4166.828673, 6559.073959", \
            "632.3779106, 696.0158874, 730.7991859, 772.842375, 881.4382171, 1028.367123, 1235.817895, 1543.344337, 2055.86997, 2916.56141, 4352.091191, 6744.417824", \
            "775.511492, 855.3833923, 899.2337724, 952.3801077, 1089.870976, 1274.470261, 1515.05587, 1819.026318, 2328.241923, 3186.690309, 4620.793776, 7012.58782", \
            "951.3461085, 1050.348616, 1105.100327, 1171.742167, 1345.042155, 1578.287681, 1878.692209, 2207.363312, 2711.392766, 3565.653002, 4997.026668, 7387.185843", \
            "1174.740249, 1296.264617, 1363.986582, 1446.826806, 1664.38395, 1959.904306, 2340.409821, 2747.665204, 3264.225833, 4111.289572, 5537.471881, 7924.143706", \
            "1456.54006, 1603.529732, 1686.098101, 1787.754801, 2057.404156, 2428.866534, 2911.012768, 3425.011446, 4041.626145, 4884.197664, 6300.74229, 8681.034267", \
            "1821.513263, 1997.472061, 2097.017465, 2220.15705, 2550.610811, 3012.965321, 3622.297174, 4275.319539, 5052.007283, 5994.320629, 7395.278766, 9763.663985", \
            "2042.75231, 2234.44763, 2343.198848, 2478.180831, 2842.066249, 3355.322324, 4037.663475, 4773.27361, 5648.046455, 6699.435812, 8105.624785, 10464.60771", \
            "2295.927766, 2504.17979, 2622.713225, 2770.139555, 3169.54253, 3737.516643, 4499.405094, 5326.628833, 6312.764975, 7491.308017, 8953.204998, 11300.61452" \
          );
        }
        fall_transition (TIMING_DELAY_16x12_0p30V) {
          index_1 ("74.4, 112.3, 169.6, 256, 386.4, 518.6, 696, 957.6, 1317.6, 1838, 2563.2, 3599, 5052, 7118, 8449, 10029.6");
          index_2 ("0.001, 0.002199, 0.002955, 0.003972, 0.007173, 0.01296, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "96.41477222, 128.1141809, 148.1003349, 174.9828011, 259.5973318, 412.5660005, 688.5026546, 1100.846994, 1782.787204, 2924.647936, 4827.713483, 7999.3994", \
            "96.41442363, 128.1158712, 148.0997112, 174.9806385, 259.5984427, 412.5648546, 688.515762, 1100.851443, 1782.796348, 2924.586978, 4827.730633, 7999.53665", \
            "96.70265197, 128.1063734, 148.0993309, 174.9836821, 259.5978959, 412.5584812, 688.5080764, 1100.830617, 1782.763276, 2924.615389, 4827.700396, 7999.532574", \
            "105.6558015, 132.3008146, 150.3162032, 175.5594184, 259.5973716, 412.5662313, 688.5106097, 1100.842066, 1782.775578, 2924.620325, 4827.664295, 7999.489735", \
            "130.7673022, 151.1171025, 165.8606021, 187.2893824, 262.3360083, 412.5633186, 688.5101977, 1100.834956, 1782.77361, 2924.587292, 4827.658177, 7999.449661", \
            "164.7247527, 179.5997057, 191.0749012, 208.6967348, 274.5063338, 414.0277936, 688.4962054, 1100.84383, 1782.758511, 2924.594001, 4827.70808, 7999.569686", \
            "209.7703986, 226.0520289, 235.0409365, 247.7245671, 301.4087358, 426.1133661, 688.5006349, 1100.828799, 1782.767011, 2924.640748, 4827.700662, 7999.5364", \
            "273.0147162, 292.9211283, 303.7191529, 316.9113518, 356.6443424, 459.9533521, 697.7350041, 1100.83985, 1782.753156, 2924.613958, 4827.613128, 7999.414711", \
            "353.8431728, 379.6873915, 393.2654394, 409.4257644, 451.3782722, 528.4966186, 733.1191946, 1106.059654, 1782.75784, 2924.627956, 4827.636947, 7999.470323", \
            "460.3199157, 495.2915115, 513.4825356, 534.7365204, 587.4008593, 658.2860708, 816.7451926, 1145.041239, 1783.892681, 2924.616082, 4827.600159, 7999.53227", \
            "593.596207, 641.3074811, 666.0746873, 694.8825523, 764.8123094, 852.8262347, 977.5075768, 1245.299459, 1819.519864, 2924.58886, 4827.692212, 7999.366317", \
            "763.4874042, 827.9952582, 861.8551611, 901.4983134, 997.3955982, 1113.872546, 1255.995947, 1452.844974, 1936.807179, 2947.52582, 4827.699124, 7999.473727", \
            "976.0524865, 1061.486487, 1106.993035, 1160.68504, 1291.937648, 1451.381721, 1636.001398, 1827.985458, 2192.951016, 3071.649006, 4834.162078, 7999.333582", \
            "1247.666021, 1358.137577, 1417.80212, 1489.016247, 1666.485073, 1886.041784, 2137.35312, 2381.324093, 2681.458799, 3380.154842, 4950.264196, 7999.272983", \
            "1410.198005, 1534.639189, 1602.265937, 1683.4432, 1888.057321, 2144.751415, 2439.832078, 2721.590416, 3045.602671, 3639.60481, 5087.652518, 8012.301376", \
            "1594.318906, 1733.902068, 1810.407589, 1902.408006, 2136.785588, 2434.887328, 2781.554067, 3110.036127, 3474.231603, 3994.665594, 5301.657947, 8077.749904" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_16x12_0p30V) {
          index_1 ("74.4, 112.3, 169.6, 256, 386.4, 518.6, 696, 957.6, 1317.6, 1838, 2563.2, 3599, 5052, 7118, 8449, 10029.6");
          index_2 ("0.001, 0.002199, 0.002955, 0.003972, 0.007173, 0.01296, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "66.24864407, 70.8033973, 73.64666835, 77.44212059, 89.24275692, 110.3005158, 147.930911, 203.8566212, 296.0614241, 450.0993943, 706.3964333, 1133.426368", \
            "89.30391556, 94.26874798, 97.08541832, 100.8619014, 112.6546119, 133.7228767, 171.3796728, 227.3287644, 319.5568585, 473.6833094, 730.1817289, 1157.204695", \
            "119.6174887, 127.1759329, 131.1900717, 135.9318824, 148.1218713, 169.1779515, 206.8423764, 262.8139653, 355.0727989, 509.2372978, 765.8078053, 1193.144374", \
            "157.6943827, 169.1337797, 175.2159943, 182.3999961, 200.1214424, 222.6975691, 260.3411166, 316.3300934, 408.6102823, 562.8079376, 819.4674462, 1246.838737", \
            "203.9743256, 221.1374455, 230.2874254, 241.1154442, 267.8754869, 301.0116619, 341.1730226, 397.12916, 489.4261171, 643.6508988, 900.3780453, 1327.913782", \
            "241.7295091, 264.494389, 276.6791673, 291.1192619, 326.9064287, 371.3379107, 422.7541594, 479.1245817, 571.3698796, 725.6029734, 982.3542266, 1409.952922", \
            "282.4438426, 312.4278791, 328.5301292, 347.681965, 395.3188336, 454.7321065, 523.6264085, 589.1697215, 681.3618756, 835.5881194, 1092.351854, 1519.977253", \
            "328.1304172, 368.1003586, 389.6881685, 415.4822086, 479.9718898, 560.9784814, 655.4037216, 745.0257088, 843.7197772, 997.7947737, 1254.561938, 1682.22453", \
            "372.2527326, 424.8062659, 453.4071436, 487.7021472, 574.2200322, 683.9493893, 812.8319226, 935.6822004, 1065.142738, 1221.298164, 1477.793939, 1905.474567", \
            "411.3792224, 480.1460643, 517.8646464, 563.4046236, 679.4170281, 828.5580174, 1005.653209, 1175.814592, 1355.638204, 1544.12397, 1800.625724, 2228.202633", \
            "435.749777, 524.0674038, 572.9174776, 632.2884929, 785.4128818, 985.4211992, 1226.703602, 1460.927641, 1710.010285, 1971.589177, 2250.823871, 2677.981259", \
            "434.3610017, 546.0261616, 608.4615256, 684.7609225, 884.1861013, 1149.932883, 1476.584402, 1798.52157, 2144.303174, 2509.353431, 2885.303639, 3321.185576", \
            "390.8564507, 529.3530659, 607.379546, 703.5392455, 958.1934989, 1304.647379, 1740.283496, 2177.898696, 2654.203402, 3161.490285, 3686.535615, 4222.679555", \
            "281.575027, 450.7693286, 546.925411, 666.1130511, 985.6694316, 1429.724988, 2002.132879, 2590.334436, 3242.094405, 3945.382928, 4678.813172, 5430.552067", \
            "192.8402639, 378.9434826, 484.9867545, 616.730743, 972.2200463, 1471.273522, 2122.493748, 2800.130135, 3558.955016, 4384.310815, 5249.540781, 6138.963907", \
            "74.82676612, 278.6473614, 395.221375, 540.4312867, 934.1734876, 1492.164033, 2229.654436, 3006.808613, 3886.909908, 4852.944214, 5872.248213, 6923.902112" \
          );
        }
        rise_transition (TIMING_DELAY_16x12_0p30V) {
          index_1 ("74.4, 112.3, 169.6, 256, 386.4, 518.6, 696, 957.6, 1317.6, 1838, 2563.2, 3599, 5052, 7118, 8449, 10029.6");
          index_2 ("0.001, 0.002199, 0.002955, 0.003972, 0.007173, 0.01296, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "20.18721294, 25.29984286, 28.71342344, 33.46310349, 48.86828343, 76.60120716, 126.5030881, 200.9547036, 323.9480784, 529.7199672, 872.4692027, 1443.495231", \
            "25.58788541, 29.24251224, 31.88663859, 35.73464271, 49.28842389, 76.601861, 126.5069121, 200.9532259, 323.9465559, 529.717857, 872.4778543, 1443.506058", \
            "38.72571426, 40.79475634, 42.21533386, 44.62203592, 54.62491807, 77.79189019, 126.5116128, 200.9531003, 323.9403804, 529.7122423, 872.4697732, 1443.507271", \
            "59.93789899, 62.87110026, 64.29215939, 65.86292328, 70.76374478, 87.07269501, 128.2774713, 200.9657434, 323.9441378, 529.7060653, 872.4768408, 1443.485901", \
            "92.42140401, 96.69594664, 98.74155871, 100.9839319, 105.7842079, 113.013216, 141.9441389, 203.6550449, 323.9476161, 529.7075043, 872.4562821, 1443.508924", \
            "125.2643836, 131.0372626, 133.7654101, 136.7411725, 143.0156962, 149.1430463, 165.8378337, 215.5971084, 324.7210573, 529.7109265, 872.466626, 1443.513484", \
            "168.6220832, 176.5723886, 180.3491749, 184.4070686, 192.9051476, 200.9905787, 209.1732835, 242.9420728, 335.1106226, 529.7195803, 872.4555465, 1443.510082", \
            "230.2673609, 241.8918349, 247.4170614, 253.3787094, 265.7243773, 277.174182, 286.6757319, 300.5471405, 367.6859773, 536.3434704, 872.4555888, 1443.489484", \
            "310.3190549, 327.5800624, 335.8631347, 344.8148321, 363.5043149, 380.7614962, 394.5809414, 403.5492791, 437.062134, 569.611919, 873.9540345, 1443.486243", \
            "416.813285, 442.8349165, 455.5654891, 469.5271366, 499.0264718, 526.6630527, 548.6662693, 562.3768927, 573.2267204, 653.8271016, 904.4452486, 1443.47535", \
            "550.367432, 588.9517859, 608.2569497, 629.658833, 676.3577181, 721.601395, 758.3667596, 781.0808509, 796.3005232, 822.1619681, 998.3062675, 1461.887368", \
            "719.2199691, 775.1848904, 803.6084037, 836.051411, 908.8884505, 983.1779725, 1046.511042, 1086.703363, 1113.389928, 1130.378647, 1205.998734, 1561.184258", \
            "926.8731022, 1005.042811, 1045.81501, 1092.881634, 1202.445065, 1320.773206, 1428.139946, 1500.270098, 1549.408295, 1580.22968, 1599.919461, 1804.377073", \
            "1185.660623, 1291.543229, 1347.575415, 1413.632489, 1572.29904, 1753.614759, 1930.350396, 2057.683605, 2149.892615, 2209.195529, 2243.912165, 2298.377671", \
            "1337.682475, 1458.904261, 1524.004972, 1600.975349, 1788.896491, 2009.316759, 2232.27481, 2399.058626, 2524.117369, 2607.216224, 2656.084269, 2684.768329", \
            "1507.281302, 1645.981289, 1720.614336, 1809.674658, 2029.893833, 2295.150471, 2572.183123, 2788.114487, 2956.337423, 3071.83114, 3141.154035, 3179.528586" \
          );
        }
        cell_fall (TIMING_DELAY_16x12_0p30V) {
          index_1 ("74.4, 112.3, 169.6, 256, 386.4, 518.6, 696, 957.6, 1317.6, 1838, 2563.2, 3599, 5052, 7118, 8449, 10029.6");
          index_2 ("0.001, 0.002199, 0.002955, 0.003972, 0.007173, 0.01296, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "161.0626105, 185.8827884, 201.400491, 222.1678182, 287.0457462, 403.4201669, 612.3128547, 923.5182168, 1437.540804, 2297.547913, 3733.485592, 6126.331639", \
            "184.0663332, 208.8706729, 224.3894967, 245.1656645, 310.115881, 426.6678255, 635.8203684, 947.3347133, 1461.733597, 2322.202033, 3755.379829, 6148.169159", \
            "218.8246197, 243.6054213, 259.1058878, 279.8727755, 344.828655, 461.4637441, 670.7915317, 982.5352564, 1497.036762, 2357.669351, 3791.923108, 6180.477323", \
            "270.1365566, 294.8572472, 310.3444918, 331.0958029, 396.0097699, 512.6532266, 722.1119479, 1034.119522, 1549.154469, 2410.222956, 3844.333069, 6229.032576", \
            "346.2080629, 370.8802197, 386.3449168, 407.0712869, 471.9600926, 588.5423673, 798.0230165, 1110.171045, 1625.422244, 2486.986288, 3921.86303, 6310.264016", \
            "421.4008255, 447.1869087, 462.6638307, 483.4013847, 548.2932962, 664.9135279, 874.3430429, 1186.533482, 1701.942089, 2563.785035, 3998.945085, 6388.592573", \
            "511.7238333, 544.7150169, 562.982475, 585.2033423, 650.2435883, 766.9327045, 976.4117973, 1288.57708, 1804.075877, 2666.17179, 4101.725815, 6492.146661", \
            "628.0328747, 671.5182104, 695.4137992, 724.4102756, 799.9116377, 916.9288343, 1126.555049, 1438.768369, 1954.268934, 2816.563269, 4252.463332, 6643.940229", \
            "765.4093379, 822.9879952, 854.5018921, 892.6039456, 990.8493807, 1122.810614, 1332.877331, 1645.206452, 2160.71972, 3023.096017, 4459.268724, 6851.460893", \
            "934.425916, 1010.977244, 1052.884819, 1103.502372, 1233.561032, 1405.868773, 1630.694542, 1943.600731, 2459.111526, 3321.436426, 4757.807082, 7150.463013", \
            "1136.510528, 1236.132063, 1290.948943, 1357.294764, 1528.315793, 1754.522354, 2038.926314, 2359.025095, 2875.197922, 3737.368776, 5173.641576, 7566.510894", \
            "1391.347811, 1517.621724, 1587.651871, 1672.969045, 1894.910558, 2191.28047, 2563.848979, 2950.737038, 3469.42925, 4331.958359, 5767.769427, 8160.69683", \
            "1716.609577, 1871.934089, 1958.860487, 2065.54212, 2346.420764, 2728.061392, 3213.464188, 3717.00018, 4303.033979, 5166.815473, 6602.372301, 8994.455721", \
            "2142.286316, 2330.345227, 2436.314653, 2567.311911, 2916.324433, 3399.474968, 4025.631631, 4681.852877, 5440.329551, 6353.996764, 7791.09348, 10181.6286", \
            "2400.905499, 2606.836005, 2723.372808, 2867.621137, 3254.397475, 3794.524216, 4501.752169, 5248.623112, 6113.889955, 7118.822517, 8556.577003, 10947.19442", \
            "2696.836218, 2921.774665, 3049.398647, 3207.899309, 3634.75709, 4236.244376, 5031.841363, 5879.928241, 6866.690428, 8009.038805, 9466.00906, 11857.03413" \
          );
        }
        fall_transition (TIMING_DELAY_16x12_0p30V) {
          index_1 ("74.4, 112.3, 169.6, 256, 386.4, 518.6, 696, 957.6, 1317.6, 1838, 2563.2, 3599, 5052, 7118, 8449, 10029.6");
          index_2 ("0.001, 0.002199, 0.002955, 0.003972, 0.007173, 0.01296, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "96.41273395, 128.1149763, 148.0969934, 174.9850074, 259.5994908, 412.5620036, 688.5167653, 1100.851614, 1782.774385, 2924.619456, 4827.657506, 7999.540557", \
            "96.41515317, 128.1160675, 148.0960496, 174.9855898, 259.600044, 412.5601158, 688.5159816, 1100.854322, 1782.775451, 2924.651212, 4827.729485, 7999.48989", \
            "96.42444329, 128.111647, 148.1023266, 174.985265, 259.6001528, 412.5583737, 688.5184612, 1100.85328, 1782.771193, 2924.633196, 4827.697472, 7999.544054", \
            "96.43570805, 128.1251655, 148.1008082, 174.980366, 259.5923166, 412.5640554, 688.5056386, 1100.847656, 1782.756612, 2924.648447, 4827.748929, 7999.418038", \
            "101.2466154, 129.976798, 148.8401526, 175.0494669, 259.5970555, 412.5591573, 688.501685, 1100.850248, 1782.788193, 2924.614572, 4827.729197, 7999.563343", \
            "116.2357796, 140.9986862, 157.6847211, 181.1281134, 260.1442814, 412.5470867, 688.494572, 1100.851626, 1782.785444, 2924.613089, 4827.739936, 7999.466531", \
            "147.2677519, 167.0039663, 180.7530672, 200.5878038, 270.3427113, 413.0244526, 688.490534, 1100.844242, 1782.760591, 2924.592858, 4827.629747, 7999.432418", \
            "197.6512663, 219.4683232, 231.4105801, 246.2661074, 302.3882348, 427.0792814, 688.5167566, 1100.84266, 1782.769741, 2924.628251, 4827.649754, 7999.512344", \
            "268.5263897, 294.5447124, 308.5221257, 325.3240991, 370.1087438, 470.4089773, 701.680945, 1100.822182, 1782.766858, 2924.624833, 4827.668852, 7999.376839", \
            "370.7287014, 402.905241, 419.9489968, 440.1726794, 491.2829989, 566.8292119, 755.7257392, 1112.923972, 1782.712164, 2924.59365, 4827.704532, 7999.553786", \
            "507.1977103, 548.2185496, 569.8635507, 595.3359658, 658.3811459, 739.908829, 878.3673596, 1177.861512, 1789.653406, 2924.549998, 4827.684905, 7999.470555", \
            "683.7282415, 738.1451036, 767.0444416, 801.0592709, 884.1865682, 987.0820555, 1114.946967, 1338.029873, 1861.549722, 2925.539545, 4827.578215, 7999.390266", \
            "896.8367368, 970.3020919, 1009.908087, 1056.66413, 1171.371964, 1311.071984, 1473.3354, 1648.994802, 2057.648884, 2990.049735, 4827.630371, 7999.249627", \
            "1155.959511, 1253.975858, 1307.413263, 1371.364456, 1530.722885, 1726.953127, 1949.312031, 2163.827403, 2460.432064, 3218.681726, 4867.469109, 7999.41497", \
            "1307.05846, 1418.886072, 1480.121337, 1554.056317, 1740.298762, 1972.660196, 2236.334886, 2484.768057, 2772.109022, 3426.690388, 4955.088189, 7999.313112", \
            "1475.465499, 1602.090333, 1672.276572, 1757.151652, 1972.877844, 2246.245731, 2559.524131, 2851.474843, 3170.765091, 3720.486398, 5110.779576, 8009.320793" \
          );
        }
      }
    }
  }
}
