library (sg13g2_pisublib_tt_1p20V_25C) {
  comment : "pisublib: characterised with ngspice, cornerMOSlv mos_tt, 1.2 V, 25 C, plain (not extracted) kit netlists";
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
  nom_voltage : 1.2;
  operating_conditions (sg13g2_pisublib_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_pisublib_tt_1p20V_25C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.003751969878;
      rise_capacitance : 0.003750520795;
      fall_capacitance : 0.003751969878;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01940268499, 0.08264820778, 0.1257122164, 0.1967575261, 0.3155468493, 0.5132769122, 0.8435547626", \
            "0.03932315506, 0.1159407527, 0.1591695285, 0.2304280092, 0.3494962764, 0.547704609, 0.877802536", \
            "0.04929000652, 0.1495432093, 0.1927386978, 0.2640014439, 0.3831180334, 0.5814095166, 0.9116681774", \
            "0.06185896597, 0.2062565434, 0.2597922876, 0.3317650251, 0.4508502096, 0.6491573969, 0.9794862784", \
            "0.07656519592, 0.2835983431, 0.3629341377, 0.461293505, 0.5870435136, 0.785294294, 1.115559803", \
            "0.09169576674, 0.3828676037, 0.4999619159, 0.6466928998, 0.8301599612, 1.057664257, 1.388038397", \
            "0.103231218, 0.5049101034, 0.6729590583, 0.888568128, 1.162606284, 1.503287814, 1.924535234" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01092920479, 0.1002351334, 0.1625801216, 0.2656833621, 0.438330106, 0.7260691088, 1.205646865", \
            "0.02802494869, 0.1011145833, 0.1625797293, 0.2656870152, 0.438336672, 0.7260705846, 1.205649592", \
            "0.04026168801, 0.1117898888, 0.1658463288, 0.2656903885, 0.4383215424, 0.7260641273, 1.205651157", \
            "0.05939255562, 0.1490730822, 0.1916838018, 0.2767272691, 0.4388292128, 0.7260863293, 1.205640482", \
            "0.08977165189, 0.2211309375, 0.2697414357, 0.3374792345, 0.4715901064, 0.731471026, 1.205651384", \
            "0.1395361738, 0.3317887614, 0.4038855323, 0.4931619727, 0.6091999322, 0.8179534207, 1.231545359", \
            "0.2251899802, 0.4992892295, 0.6077148887, 0.7421384582, 0.9091018655, 1.119335458, 1.44413623" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01805324602, 0.06848937301, 0.1027555579, 0.1593045905, 0.2538854925, 0.4114003593, 0.6739376462", \
            "0.03874798781, 0.1035737766, 0.1379807934, 0.194687878, 0.2894442406, 0.4472118855, 0.710009181", \
            "0.05011437405, 0.1386000349, 0.173249884, 0.2299390379, 0.3247249698, 0.4825344028, 0.7454112711", \
            "0.06553095107, 0.1947943032, 0.2417087032, 0.3011237606, 0.3957864262, 0.5535646845, 0.8164563607", \
            "0.0857799029, 0.2744859883, 0.3448023571, 0.4312941155, 0.5389313773, 0.6963646377, 0.9590536533", \
            "0.1117592473, 0.3824649007, 0.4878439188, 0.6184693807, 0.780319195, 0.9795220525, 1.244971707", \
            "0.1446373677, 0.5250470119, 0.6794421152, 0.8746451325, 1.119688168, 1.42131427, 1.79118244" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.008188187639, 0.07434381405, 0.1206456372, 0.1972214476, 0.3254468446, 0.539153036, 0.8953396537", \
            "0.02372225575, 0.07600836432, 0.120647272, 0.1972284143, 0.325453925, 0.5391597995, 0.8953389246", \
            "0.03541729014, 0.08802285264, 0.1257411522, 0.1974388131, 0.3254498394, 0.5391570602, 0.8953477301", \
            "0.05420452305, 0.1254519678, 0.1541278028, 0.2123740873, 0.3277389787, 0.5391503588, 0.8953359534", \
            "0.0844925066, 0.1920021671, 0.2296996277, 0.2779353661, 0.367509349, 0.550358896, 0.895341343", \
            "0.1344831083, 0.2972310374, 0.3545543882, 0.4243614373, 0.5125070876, 0.6493066542, 0.9359767052", \
            "0.2205130215, 0.4613098078, 0.5502472324, 0.6580248714, 0.7892960339, 0.951611769, 1.170833742" \
          );
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (A) {
      direction : "input";
      capacitance : 0.003752067255;
      rise_capacitance : 0.003751990423;
      fall_capacitance : 0.003752067255;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003697792308;
      rise_capacitance : 0.003697792308;
      fall_capacitance : 0.003622038257;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02213918382, 0.08542234353, 0.1284724682, 0.1995097612, 0.3183003243, 0.5160463971, 0.846321969", \
            "0.04482943132, 0.1187137772, 0.1619880397, 0.2332568177, 0.3523196636, 0.5505180551, 0.8806039232", \
            "0.05668235936, 0.1521824573, 0.1954846026, 0.2668051266, 0.3859467642, 0.5842411266, 0.9144849441", \
            "0.07156091692, 0.2096809417, 0.2625489775, 0.3344567717, 0.4536277567, 0.6519754558, 0.9823118033", \
            "0.0885172125, 0.288031755, 0.3665078807, 0.4641824017, 0.5896262174, 0.7880074699, 1.118339712", \
            "0.1046500278, 0.387941561, 0.5041187802, 0.6501367722, 0.8330199162, 1.060054866, 1.390614132", \
            "0.1130476578, 0.5082926512, 0.6760285711, 0.8913778593, 1.165191695, 1.505715376, 1.926720359" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01407786948, 0.1035915678, 0.1659346383, 0.2690346953, 0.4416822472, 0.7294266959, 1.209001612", \
            "0.03131773634, 0.104202682, 0.16593125, 0.2690354006, 0.4416918468, 0.7294291264, 1.209004803", \
            "0.0452678117, 0.1142294321, 0.1687999354, 0.2690460097, 0.4416859954, 0.7294386855, 1.209006024", \
            "0.0672400723, 0.1509035357, 0.1939355742, 0.2795241826, 0.4420718967, 0.7294398706, 1.208990602", \
            "0.1019230326, 0.2244871308, 0.2720622585, 0.3396694455, 0.4742013352, 0.7345528602, 1.20901636", \
            "0.1579000095, 0.3384629413, 0.4086073792, 0.4964277193, 0.611536646, 0.8205386683, 1.234509218", \
            "0.2516697337, 0.5127221578, 0.6180880093, 0.7495374635, 0.9140853375, 1.122559774, 1.446942277" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02912916509, 0.1222663417, 0.1857532513, 0.2905188117, 0.4657092808, 0.7578902729, 1.245094892", \
            "0.05361900837, 0.1522691162, 0.216077777, 0.3211938879, 0.4968122651, 0.7891786112, 1.276117789", \
            "0.06858400184, 0.1829967596, 0.2467041672, 0.351844053, 0.5275559098, 0.8200497003, 1.307204552", \
            "0.0894476176, 0.2438917289, 0.3092833523, 0.4140678306, 0.5896323709, 0.8821297374, 1.369389705", \
            "0.118232278, 0.3348276988, 0.4246389913, 0.5406661448, 0.7153179485, 1.007267522, 1.49427481", \
            "0.157922443, 0.4586490627, 0.5869909866, 0.7521425734, 0.9659452132, 1.259840467, 1.745380314", \
            "0.2133129289, 0.6253355768, 0.8059382969, 1.04195948, 1.34859224, 1.741275153, 2.252799857" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01946339865, 0.1407337987, 0.2251392198, 0.3647222938, 0.5984486356, 0.9879607123, 1.637211516", \
            "0.03322333717, 0.1407335316, 0.2251409757, 0.3647128933, 0.5984485442, 0.9879604248, 1.637204487", \
            "0.04673660174, 0.1448670248, 0.2251774276, 0.3647241864, 0.5984497222, 0.9879857005, 1.637219738", \
            "0.06823826231, 0.1714068862, 0.2389599173, 0.3667383305, 0.5984590395, 0.9879771737, 1.637173046", \
            "0.1021543367, 0.2419859709, 0.3013994556, 0.4052488869, 0.6094003616, 0.9879934481, 1.637232822", \
            "0.1571472738, 0.3556765851, 0.4367236719, 0.5430458615, 0.706363615, 1.028705186, 1.639155595", \
            "0.2497497059, 0.529327529, 0.6461207753, 0.7955926417, 0.9901875662, 1.258577594, 1.763425613" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02610577293, 0.08942147061, 0.1325408668, 0.2036417821, 0.3224824393, 0.5202550138, 0.8505691724", \
            "0.05323942106, 0.1229921884, 0.1662460297, 0.2374992234, 0.3565534426, 0.5547562788, 0.8848482581", \
            "0.0691685166, 0.1566328673, 0.1999103077, 0.2711850125, 0.390276418, 0.5885413617, 0.9187651933", \
            "0.08997725079, 0.2162115873, 0.2674403508, 0.3390285409, 0.4581162841, 0.6563969834, 0.9866787159", \
            "0.1152776079, 0.2983302494, 0.3742547914, 0.4699076455, 0.5943515505, 0.7926096691, 1.122840203", \
            "0.1434865894, 0.4040364362, 0.5164325021, 0.6592779885, 0.8396826972, 1.064927241, 1.395347335", \
            "0.1702438372, 0.5335787698, 0.6957052435, 0.9062063777, 1.176002102, 1.513476683, 1.932272307" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01822101251, 0.1080213189, 0.1704480048, 0.2736369639, 0.4463805897, 0.7342187681, 1.213898401", \
            "0.03301270542, 0.1084469858, 0.1704492282, 0.273642851, 0.446386405, 0.7342230441, 1.213900957", \
            "0.04757108407, 0.117554094, 0.1729320575, 0.2736398258, 0.446386405, 0.7342324718, 1.213902085", \
            "0.07057731038, 0.1525872362, 0.1969296293, 0.2834790339, 0.4466985778, 0.7342306282, 1.213883006", \
            "0.1057864171, 0.2264278007, 0.2738111831, 0.3422739812, 0.4779673851, 0.7391113255, 1.213918577", \
            "0.1600780657, 0.3408867165, 0.4107025461, 0.4983086303, 0.6137101068, 0.8240312352, 1.238930786", \
            "0.24694316, 0.5139588858, 0.6198215388, 0.7514953765, 0.9159393502, 1.124402548, 1.450133362" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03506156261, 0.1275082292, 0.1909350766, 0.295631046, 0.4708789822, 0.7629237605, 1.250118938", \
            "0.06094073353, 0.1568197353, 0.2205655225, 0.325620997, 0.5012115647, 0.7936058172, 1.280737168", \
            "0.07760129662, 0.1848614698, 0.2487407874, 0.3539459052, 0.5296779306, 0.822202374, 1.309420431", \
            "0.09978081569, 0.2392666507, 0.3053375574, 0.4107684333, 0.5867097097, 0.8794122936, 1.366829368", \
            "0.1278589216, 0.324640297, 0.4086536689, 0.5245027732, 0.7010476734, 0.9940612096, 1.481716749", \
            "0.1675507218, 0.4470558954, 0.5635233966, 0.7161580665, 0.924172732, 1.223130667, 1.711301972", \
            "0.2259371926, 0.6166655488, 0.782640769, 0.9972797702, 1.278164031, 1.651810602, 2.169908578" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01946811371, 0.1407336194, 0.2251376642, 0.3647143849, 0.5984369677, 0.9879764152, 1.637217492", \
            "0.02644411581, 0.1407340527, 0.2251412758, 0.3647269323, 0.5984494647, 0.9879829883, 1.637182786", \
            "0.03681203786, 0.1432922456, 0.2251682193, 0.364719469, 0.59845376, 0.9879911898, 1.637221079", \
            "0.05686403834, 0.1614256592, 0.2347579388, 0.3664446748, 0.5984407942, 0.9879560728, 1.637190774", \
            "0.09254158496, 0.2141747351, 0.2800760299, 0.394210772, 0.6073475557, 0.9880054567, 1.637181753", \
            "0.1492074686, 0.3093149519, 0.3849158647, 0.4965900699, 0.6786722457, 1.020018996, 1.640085377", \
            "0.2361054764, 0.4639925961, 0.5632897274, 0.6981136078, 0.8927451836, 1.191458991, 1.734751193" \
          );
        }
      }
    }
  }
}
