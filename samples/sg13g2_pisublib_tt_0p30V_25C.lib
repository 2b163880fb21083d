library (sg13g2_pisublib_tt_0p30V_25C) {
  comment : "pisublib: characterised with ngspice, cornerMOSlv mos_tt, 0.3 V, 25 C, plain (not extracted) kit netlists; input-transition index = shipped index x 4000: the greater ratio of sg13g2_inv_1 output transitions at 0.3 V and 1.2 V driving 0.3 pF from a 0.0186 ns input (fall 3539.66 ns at 0.3 V, rise 1435.39 ns at 0.3 V, fall 0.895306 ns at 1.2 V, rise 1.20559 ns at 1.2 V), rounded up to two significant digits";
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
  lu_table_template (TIMING_DELAY_7x7_0p30V) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("74.4, 386.4, 696, 1317.6, 2563.2, 5052, 10029.6");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.003182720412;
      rise_capacitance : 0.003180239136;
      fall_capacitance : 0.003182720412;
      max_transition : 10029.6;
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_0p30V) {
          index_1 ("74.4, 386.4, 696, 1317.6, 2563.2, 5052, 10029.6");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "60.78145164, 141.8768205, 197.5769034, 289.5900786, 443.5752248, 699.9666217, 1127.222641", \
            "171.1474225, 335.1769623, 390.9241869, 483.058102, 637.210746, 894.01923, 1321.880627", \
            "223.4273126, 514.1684299, 583.0336564, 675.1581584, 829.2576661, 1086.107747, 1514.082124", \
            "269.4512499, 794.514102, 924.2115541, 1058.129597, 1215.217433, 1471.814883, 1899.819411", \
            "271.8457146, 1192.385884, 1439.154333, 1696.775921, 1963.73532, 2245.351024, 2672.858256", \
            "157.8501612, 1681.227341, 2139.82317, 2630.854811, 3147.898575, 3678.918218, 4218.667386", \
            "-217.4374001, 2142.861172, 2949.657738, 3852.297756, 4833.572818, 5862.686023, 6919.562606" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_0p30V) {
          index_1 ("74.4, 386.4, 696, 1317.6, 2563.2, 5052, 10029.6");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "16.18276137, 119.3539994, 193.572413, 316.326237, 521.8582615, 864.4021276, 1435.325975", \
            "93.92187586, 137.7807351, 197.1866511, 316.3114386, 521.845442, 864.4017259, 1435.338124", \
            "168.8994987, 209.6465713, 239.3962694, 328.9008243, 521.8481675, 864.4015268, 1435.339908", \
            "300.150343, 396.2015353, 404.4074383, 434.0382953, 563.4632408, 865.9635196, 1435.319069", \
            "511.9733622, 757.1286199, 780.0822384, 795.1583968, 818.8220553, 991.9399393, 1454.149463", \
            "845.3202027, 1414.201147, 1490.057693, 1541.292391, 1573.412614, 1593.91268, 1796.428304", \
            "1387.663292, 2527.052969, 2751.983058, 2927.101487, 3047.849846, 3121.533938, 3164.24343" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_0p30V) {
          index_1 ("74.4, 386.4, 696, 1317.6, 2563.2, 5052, 10029.6");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "77.10554104, 259.7087514, 384.706827, 590.9799638, 935.8968416, 1510.495264, 2468.005179", \
            "244.6390589, 455.1830996, 580.4675846, 787.2677312, 1132.965428, 1708.579448, 2666.904764", \
            "361.5500693, 650.7907674, 775.6668263, 982.3581479, 1328.15576, 1904.0382, 2863.144127", \
            "541.6760848, 1038.005415, 1169.16176, 1375.123413, 1720.582175, 2296.440724, 3255.839243", \
            "819.1264573, 1684.990201, 1919.079645, 2164.629925, 2508.913084, 3083.741402, 4042.854891", \
            "1261.944321, 2690.446743, 3123.366578, 3588.397509, 4079.12579, 4660.821684, 5617.368777", \
            "2007.836459, 4219.334272, 4977.39826, 5828.125838, 6756.014359, 7731.760265, 8773.262001" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_0p30V) {
          index_1 ("74.4, 386.4, 696, 1317.6, 2563.2, 5052, 10029.6");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "31.3708241, 294.1986756, 477.2276795, 779.9599528, 1286.830459, 2131.592106, 3539.606799", \
            "98.21066457, 294.1882389, 477.2158274, 779.9446253, 1286.813443, 2131.597945, 3539.631146", \
            "174.8281177, 312.6090111, 478.0510657, 779.9576524, 1286.817112, 2131.561063, 3539.574437", \
            "308.4557007, 425.8573075, 536.0669531, 789.761562, 1286.79386, 2131.6197, 3539.590331", \
            "525.3102079, 776.6212797, 808.1729089, 950.5312331, 1334.681826, 2131.570798, 3539.550096", \
            "869.6710623, 1445.001118, 1524.744285, 1580.00873, 1743.202173, 2302.965227, 3550.619817", \
            "1432.824437, 2578.370387, 2808.046369, 2990.880613, 3120.119737, 3290.27533, 4067.414331" \
          );
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (A) {
      direction : "input";
      capacitance : 0.003185279971;
      rise_capacitance : 0.003185279971;
      fall_capacitance : 0.003182192814;
      max_transition : 10029.6;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003101471473;
      rise_capacitance : 0.003101471473;
      fall_capacitance : 0.003051935889;
      max_transition : 10029.6;
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_0p30V) {
          index_1 ("74.4, 386.4, 696, 1317.6, 2563.2, 5052, 10029.6");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "64.48920348, 145.2002365, 200.8199165, 292.7207818, 446.4854883, 702.5337709, 1129.285182", \
            "190.2546445, 338.3852429, 394.0607588, 486.0768394, 640.0291454, 896.4996062, 1323.806616", \
            "255.6628659, 518.8659099, 586.0267523, 678.0248047, 831.9383926, 1088.448135, 1515.864401", \
            "322.1168344, 802.5903571, 929.2030764, 1061.091737, 1217.608104, 1473.869579, 1901.328251", \
            "350.8986698, 1205.26597, 1446.941643, 1701.273029, 1966.224407, 2246.836195, 2673.789645", \
            "264.2218014, 1698.97004, 2149.677956, 2635.823073, 3150.184922, 3679.519893, 4218.447007", \
            "-91.8528038, 2158.354133, 2954.934872, 3851.249193, 4829.746545, 5857.739643, 6915.004112" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_0p30V) {
          index_1 ("74.4, 386.4, 696, 1317.6, 2563.2, 5052, 10029.6");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "19.08902162, 123.7135742, 197.9023679, 320.6008944, 526.0452563, 868.442447, 1439.120502", \
            "98.34372076, 140.7734982, 201.0758423, 320.5943604, 526.0371252, 868.4399598, 1439.134776", \
            "178.7273877, 210.8876016, 242.1673361, 332.6592, 526.0355224, 868.4397982, 1439.135682", \
            "323.4773094, 398.9520275, 406.2998052, 436.9610676, 567.2181854, 870.0975977, 1439.114387", \
            "562.1148738, 765.7434676, 786.1631208, 799.4875388, 822.8632151, 996.2788928, 1458.126521", \
            "937.9197763, 1437.702266, 1507.812392, 1554.802692, 1583.59129, 1601.597297, 1802.738576", \
            "1539.472697, 2582.114601, 2796.747509, 2963.431721, 3076.970116, 3144.351271, 3181.691163" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_0p30V) {
          index_1 ("74.4, 386.4, 696, 1317.6, 2563.2, 5052, 10029.6");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "136.6037548, 591.6479609, 903.3765957, 1417.681119, 2277.844401, 3712.589798, 6105.586226", \
            "295.6075294, 747.5333399, 1060.053734, 1575.866431, 2438.125989, 3873.499127, 6263.339564", \
            "426.4921491, 907.4657205, 1218.836712, 1734.106306, 2596.419459, 4032.505308, 6424.212566", \
            "632.3779106, 1235.817895, 1543.344337, 2055.86997, 2916.56141, 4352.091191, 6744.417824", \
            "951.3461085, 1878.692209, 2207.363312, 2711.392766, 3565.653002, 4997.026668, 7387.185843", \
            "1456.54006, 2911.012768, 3425.011446, 4041.626145, 4884.197664, 6300.74229, 8681.034267", \
            "2295.927766, 4499.405094, 5326.628833, 6312.764975, 7491.308017, 8953.204998, 11300.61452" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_0p30V) {
          index_1 ("74.4, 386.4, 696, 1317.6, 2563.2, 5052, 10029.6");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "96.41477222, 688.5026546, 1100.846994, 1782.787204, 2924.647936, 4827.713483, 7999.3994", \
            "130.7673022, 688.5101977, 1100.834956, 1782.77361, 2924.587292, 4827.658177, 7999.449661", \
            "209.7703986, 688.5006349, 1100.828799, 1782.767011, 2924.640748, 4827.700662, 7999.5364", \
            "353.8431728, 733.1191946, 1106.059654, 1782.75784, 2924.627956, 4827.636947, 7999.470323", \
            "593.596207, 977.5075768, 1245.299459, 1819.519864, 2924.58886, 4827.692212, 7999.366317", \
            "976.0524865, 1636.001398, 1827.985458, 2192.951016, 3071.649006, 4834.162078, 7999.333582", \
            "1594.318906, 2781.554067, 3110.036127, 3474.231603, 3994.665594, 5301.657947, 8077.749904" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7_0p30V) {
          index_1 ("74.4, 386.4, 696, 1317.6, 2563.2, 5052, 10029.6");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "66.24864407, 147.930911, 203.8566212, 296.0614241, 450.0993943, 706.3964333, 1133.426368", \
            "203.9743256, 341.1730226, 397.12916, 489.4261171, 643.6508988, 900.3780453, 1327.913782", \
            "282.4438426, 523.6264085, 589.1697215, 681.3618756, 835.5881194, 1092.351854, 1519.977253", \
            "372.2527326, 812.8319226, 935.6822004, 1065.142738, 1221.298164, 1477.793939, 1905.474567", \
            "435.749777, 1226.703602, 1460.927641, 1710.010285, 1971.589177, 2250.823871, 2677.981259", \
            "390.8564507, 1740.283496, 2177.898696, 2654.203402, 3161.490285, 3686.535615, 4222.679555", \
            "74.82676612, 2229.654436, 3006.808613, 3886.909908, 4852.944214, 5872.248213, 6923.902112" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_0p30V) {
          index_1 ("74.4, 386.4, 696, 1317.6, 2563.2, 5052, 10029.6");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "20.18721294, 126.5030881, 200.9547036, 323.9480784, 529.7199672, 872.4692027, 1443.495231", \
            "92.42140401, 141.9441389, 203.6550449, 323.9476161, 529.7075043, 872.4562821, 1443.508924", \
            "168.6220832, 209.1732835, 242.9420728, 335.1106226, 529.7195803, 872.4555465, 1443.510082", \
            "310.3190549, 394.5809414, 403.5492791, 437.062134, 569.611919, 873.9540345, 1443.486243", \
            "550.367432, 758.3667596, 781.0808509, 796.3005232, 822.1619681, 998.3062675, 1461.887368", \
            "926.8731022, 1428.139946, 1500.270098, 1549.408295, 1580.22968, 1599.919461, 1804.377073", \
            "1507.281302, 2572.183123, 2788.114487, 2956.337423, 3071.83114, 3141.154035, 3179.528586" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_0p30V) {
          index_1 ("74.4, 386.4, 696, 1317.6, 2563.2, 5052, 10029.6");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "161.0626105, 612.3128547, 923.5182168, 1437.540804, 2297.547913, 3733.485592, 6126.331639", \
            "346.2080629, 798.0230165, 1110.171045, 1625.422244, 2486.986288, 3921.86303, 6310.264016", \
            "511.7238333, 976.4117973, 1288.57708, 1804.075877, 2666.17179, 4101.725815, 6492.146661", \
            "765.4093379, 1332.877331, 1645.206452, 2160.71972, 3023.096017, 4459.268724, 6851.460893", \
            "1136.510528, 2038.926314, 2359.025095, 2875.197922, 3737.368776, 5173.641576, 7566.510894", \
            "1716.609577, 3213.464188, 3717.00018, 4303.033979, 5166.815473, 6602.372301, 8994.455721", \
            "2696.836218, 5031.841363, 5879.928241, 6866.690428, 8009.038805, 9466.00906, 11857.03413" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_0p30V) {
          index_1 ("74.4, 386.4, 696, 1317.6, 2563.2, 5052, 10029.6");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "96.41273395, 688.5167653, 1100.851614, 1782.774385, 2924.619456, 4827.657506, 7999.540557", \
            "101.2466154, 688.501685, 1100.850248, 1782.788193, 2924.614572, 4827.729197, 7999.563343", \
            "147.2677519, 688.490534, 1100.844242, 1782.760591, 2924.592858, 4827.629747, 7999.432418", \
            "268.5263897, 701.680945, 1100.822182, 1782.766858, 2924.624833, 4827.668852, 7999.376839", \
            "507.1977103, 878.3673596, 1177.861512, 1789.653406, 2924.549998, 4827.684905, 7999.470555", \
            "896.8367368, 1473.3354, 1648.994802, 2057.648884, 2990.049735, 4827.630371, 7999.249627", \
            "1475.465499, 2559.524131, 2851.474843, 3170.765091, 3720.486398, 5110.779576, 8009.320793" \
          );
        }
      }
    }
  }
}
