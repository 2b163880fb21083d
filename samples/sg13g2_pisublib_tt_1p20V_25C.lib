library (sg13g2_pisublib_tt_1p20V_25C) {
  comment : "pisublib: characterised with ngspice, cornerMOSlv mos_tt, 1.2 V, 25 C, plain (not extracted) kit netlists; the index grid holds every value of the shipped TIMING_DELAY_7x7ds1 grid and values inserted where a measured interpolation error needed them; min_capacitance on an output is the load below which its delays change sign (measured)";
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
  lu_table_template (TIMING_DELAY_9x10_1p20V) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.003751349906;
      rise_capacitance : 0.003750039187;
      fall_capacitance : 0.003751349906;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01940268499, 0.02301022814, 0.03072757232, 0.04717958856, 0.08264820778, 0.1257122164, 0.1967575261, 0.3155468493, 0.5132769122, 0.8435547626", \
            "0.02797989932, 0.03273161467, 0.04067015152, 0.05709418527, 0.09269339496, 0.1358664598, 0.2070245922, 0.3259642488, 0.5239900228, 0.8537157044", \
            "0.03326769651, 0.03934322077, 0.04954680312, 0.0663118479, 0.1019074157, 0.1451256166, 0.2163395288, 0.3353449778, 0.5334699709, 0.8634369232", \
            "0.03932315506, 0.04707727852, 0.06012036166, 0.08039550275, 0.1159407527, 0.1591695285, 0.2304280092, 0.3494962764, 0.547704609, 0.877802536", \
            "0.04929000652, 0.06008052303, 0.07849630911, 0.1072481356, 0.1495432093, 0.1927386978, 0.2640014439, 0.3831180334, 0.5814095166, 0.9116681774", \
            "0.06185896597, 0.07682846446, 0.1028920604, 0.1445310604, 0.2062565434, 0.2597922876, 0.3317650251, 0.4508502096, 0.6491573969, 0.9794862784", \
            "0.07656519592, 0.09709659346, 0.1334103868, 0.1929024483, 0.2835983431, 0.3629341377, 0.461293505, 0.5870435136, 0.785294294, 1.115559803", \
            "0.09169576674, 0.1195516036, 0.1693891694, 0.2524981287, 0.3828676037, 0.4999619159, 0.6466928998, 0.8301599612, 1.057664257, 1.388038397", \
            "0.103231218, 0.1405440917, 0.2080356742, 0.3222099849, 0.5049101034, 0.6729590583, 0.888568128, 1.162606284, 1.503287814, 1.924535234" \
          );
        }
        rise_transition (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01092920479, 0.01551241397, 0.02605230501, 0.04924253682, 0.1002351334, 0.1625801216, 0.2656833621, 0.438330106, 0.7260691088, 1.205646865", \
            "0.01674702067, 0.01956226223, 0.02770274883, 0.04924277121, 0.1002338464, 0.1625791316, 0.2656873559, 0.4383270651, 0.7260723146, 1.205651168", \
            "0.02169874527, 0.02542837783, 0.03208594396, 0.05094825199, 0.1002376876, 0.1625774057, 0.2656798588, 0.4383264069, 0.7260733563, 1.205633718", \
            "0.02802494869, 0.03268671479, 0.04073111819, 0.05647298051, 0.1011145833, 0.1625797293, 0.2656870152, 0.438336672, 0.7260705846, 1.205649592", \
            "0.04026168801, 0.04692791479, 0.05808893584, 0.07579393613, 0.1117898888, 0.1658463288, 0.2656903885, 0.4383215424, 0.7260641273, 1.205651157", \
            "0.05939255562, 0.06909989205, 0.08555171622, 0.1109768687, 0.1490730822, 0.1916838018, 0.2767272691, 0.4388292128, 0.7260863293, 1.205640482", \
            "0.08977165189, 0.1036366524, 0.1276173869, 0.1655740044, 0.2211309375, 0.2697414357, 0.3374792345, 0.4715901064, 0.731471026, 1.205651384", \
            "0.1395361738, 0.158952356, 0.1930649964, 0.2483892913, 0.3317887614, 0.4038855323, 0.4931619727, 0.6091999322, 0.8179534207, 1.231545359", \
            "0.2251899802, 0.2513039188, 0.2986350395, 0.3773186747, 0.4992892295, 0.6077148887, 0.7421384582, 0.9091018655, 1.119335458, 1.44413623" \
          );
        }
        cell_fall (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01805324602, 0.02098745547, 0.02717986334, 0.04027908741, 0.06848937301, 0.1027555579, 0.1593045905, 0.2538854925, 0.4114003593, 0.6739376462", \
            "0.02662625095, 0.0307681808, 0.03762725372, 0.05076470323, 0.0791094497, 0.1134627525, 0.1700911144, 0.264767303, 0.4224301651, 0.6850046511", \
            "0.0321744447, 0.03750113797, 0.0464186574, 0.06045552726, 0.08881770847, 0.1232112843, 0.1798832783, 0.2746009601, 0.4323195593, 0.6950343307", \
            "0.03874798781, 0.045596111, 0.05707227825, 0.07478771855, 0.1035737766, 0.1379807934, 0.194687878, 0.2894442406, 0.4472118855, 0.710009181", \
            "0.05011437405, 0.05980829566, 0.07620394474, 0.1015854395, 0.1386000349, 0.173249884, 0.2299390379, 0.3247249698, 0.4825344028, 0.7454112711", \
            "0.06553095107, 0.07928396025, 0.1029481742, 0.1402218572, 0.1947943032, 0.2417087032, 0.3011237606, 0.3957864262, 0.5535646845, 0.8164563607", \
            "0.0857799029, 0.1050764625, 0.1387876532, 0.1931307128, 0.2744859883, 0.3448023571, 0.4312941155, 0.5389313773, 0.6963646377, 0.9590536533", \
            "0.1117592473, 0.1384065978, 0.1856116595, 0.2631660586, 0.3824649007, 0.4878439188, 0.6184693807, 0.780319195, 0.9795220525, 1.244971707", \
            "0.1446373677, 0.1807763078, 0.2457217595, 0.3542853927, 0.5250470119, 0.6794421152, 0.8746451325, 1.119688168, 1.42131427, 1.79118244" \
          );
        }
        fall_transition (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.008188187639, 0.01142061202, 0.01924681509, 0.03647110121, 0.07434381405, 0.1206456372, 0.1972214476, 0.3254468446, 0.539153036, 0.8953396537", \
            "0.01343190142, 0.01563308418, 0.02121395352, 0.03660617196, 0.07434474586, 0.1206488215, 0.1972275298, 0.325445076, 0.5391532793, 0.895334173", \
            "0.01783764466, 0.02074819293, 0.02573109188, 0.03875712758, 0.0743427752, 0.1206494935, 0.197222076, 0.3254472654, 0.5391438824, 0.8953174566", \
            "0.02372225575, 0.02742198243, 0.03367000924, 0.04467432599, 0.07600836432, 0.120647272, 0.1972284143, 0.325453925, 0.5391597995, 0.8953389246", \
            "0.03541729014, 0.04081610821, 0.0496913993, 0.06343543861, 0.08802285264, 0.1257411522, 0.1974388131, 0.3254498394, 0.5391570602, 0.8953477301", \
            "0.05420452305, 0.06233691748, 0.07576098319, 0.09596594581, 0.1254519678, 0.1541278028, 0.2123740873, 0.3277389787, 0.5391503588, 0.8953359534", \
            "0.0844925066, 0.09659106364, 0.1168985836, 0.1479098461, 0.1920021671, 0.2296996277, 0.2779353661, 0.367509349, 0.550358896, 0.895341343", \
            "0.1344831083, 0.152040781, 0.1820785327, 0.2291143017, 0.2972310374, 0.3545543882, 0.4243614373, 0.5125070876, 0.6493066542, 0.9359767052", \
            "0.2205130215, 0.2450891702, 0.288280927, 0.3578013004, 0.4613098078, 0.5502472324, 0.6580248714, 0.7892960339, 0.951611769, 1.170833742" \
          );
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (A) {
      direction : "input";
      capacitance : 0.003751666591;
      rise_capacitance : 0.003751666591;
      fall_capacitance : 0.003751351196;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003697071225;
      rise_capacitance : 0.003697071225;
      fall_capacitance : 0.003615460894;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02213918382, 0.02578419972, 0.03352588173, 0.04997301525, 0.08542234353, 0.1284724682, 0.1995097612, 0.3183003243, 0.5160463971, 0.846321969", \
            "0.03152254897, 0.03570215202, 0.04336145325, 0.05988465016, 0.09551281764, 0.1386810849, 0.2098282668, 0.328756309, 0.5267769031, 0.8565009397", \
            "0.0376877136, 0.04306725202, 0.05249303937, 0.06904069053, 0.1047217307, 0.1479489111, 0.2191611126, 0.3381561507, 0.5362700255, 0.8662341276", \
            "0.04482943132, 0.05169404213, 0.06373627542, 0.08303105781, 0.1187137772, 0.1619880397, 0.2332568177, 0.3523196636, 0.5505180551, 0.8806039232", \
            "0.05668235936, 0.06630742001, 0.08334143597, 0.1108224497, 0.1521824573, 0.1954846026, 0.2668051266, 0.3859467642, 0.5842411266, 0.9144849441", \
            "0.07156091692, 0.08507902257, 0.1093935425, 0.1493173736, 0.2096809417, 0.2625489775, 0.3344567717, 0.4536277567, 0.6519754558, 0.9823118033", \
            "0.0885172125, 0.107342946, 0.1415936388, 0.1990494081, 0.288031755, 0.3665078807, 0.4641824017, 0.5896262174, 0.7880074699, 1.118339712", \
            "0.1046500278, 0.1305879432, 0.1782015024, 0.259250467, 0.387941561, 0.5041187802, 0.6501367722, 0.8330199162, 1.060054866, 1.390614132", \
            "0.1130476578, 0.1483455598, 0.2137377985, 0.3263858981, 0.5082926512, 0.6760285711, 0.8913778593, 1.165191695, 1.505715376, 1.926720359" \
          );
        }
        rise_transition (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01407786948, 0.01886764772, 0.02940769203, 0.05259818132, 0.1035915678, 0.1659346383, 0.2690346953, 0.4416822472, 0.7294266959, 1.209001612", \
            "0.01844380487, 0.0217499169, 0.03044002352, 0.05259771172, 0.1035917546, 0.1659338033, 0.2690380458, 0.4416865236, 0.7294250028, 1.208965552", \
            "0.02422820033, 0.02723771572, 0.03427140504, 0.05381326376, 0.1035926244, 0.1659363215, 0.2690435863, 0.4416744416, 0.729430928, 1.208985243", \
            "0.03131773634, 0.03533556525, 0.04248212297, 0.05882658482, 0.104202682, 0.16593125, 0.2690354006, 0.4416918468, 0.7294291264, 1.209004803", \
            "0.0452678117, 0.05094756214, 0.06097736059, 0.0776405225, 0.1142294321, 0.1687999354, 0.2690460097, 0.4416859954, 0.7294386855, 1.209006024", \
            "0.0672400723, 0.07556188474, 0.09030239827, 0.1140734978, 0.1509035357, 0.1939355742, 0.2795241826, 0.4420718967, 0.7294398706, 1.208990602", \
            "0.1019230326, 0.1140019149, 0.1356589588, 0.1711005143, 0.2244871308, 0.2720622585, 0.3396694455, 0.4742013352, 0.7345528602, 1.20901636", \
            "0.1579000095, 0.1751344263, 0.2064058062, 0.2584811958, 0.3384629413, 0.4086073792, 0.4964277193, 0.611536646, 0.8205386683, 1.234509218", \
            "0.2516697337, 0.2756814312, 0.3200353171, 0.3950575828, 0.5127221578, 0.6180880093, 0.7495374635, 0.9140853375, 1.122559774, 1.446942277" \
          );
        }
        cell_fall (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02912916509, 0.03447405015, 0.04583041329, 0.07002252212, 0.1222663417, 0.1857532513, 0.2905188117, 0.4657092808, 0.7578902729, 1.245094892", \
            "0.03789125233, 0.04309483875, 0.05440254489, 0.07874980959, 0.1312714752, 0.1949341909, 0.2998767119, 0.475306203, 0.7673885384, 1.25397645", \
            "0.04513896873, 0.05135463507, 0.06269717021, 0.08697035471, 0.1395711218, 0.2033233692, 0.3083561531, 0.4838852536, 0.7761352401, 1.262796615", \
            "0.05361900837, 0.06129675194, 0.0751942326, 0.09971984571, 0.1522691162, 0.216077777, 0.3211938879, 0.4968122651, 0.7891786112, 1.276117789", \
            "0.06858400184, 0.07904462726, 0.09794878358, 0.1295616533, 0.1829967596, 0.2467041672, 0.351844053, 0.5275559098, 0.8200497003, 1.307204552", \
            "0.0894476176, 0.1038397131, 0.1301353678, 0.1743584226, 0.2438917289, 0.3092833523, 0.4140678306, 0.5896323709, 0.8821297374, 1.369389705", \
            "0.118232278, 0.1378725775, 0.1741214621, 0.2361542305, 0.3348276988, 0.4246389913, 0.5406661448, 0.7153179485, 1.007267522, 1.49427481", \
            "0.157922443, 0.1845820203, 0.2340572895, 0.3196467244, 0.4586490627, 0.5869909866, 0.7521425734, 0.9659452132, 1.259840467, 1.745380314", \
            "0.2133129289, 0.249209457, 0.3162749729, 0.4331821616, 0.6253355768, 0.8059382969, 1.04195948, 1.34859224, 1.741275153, 2.252799857" \
          );
        }
        fall_transition (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01946339865, 0.0259732759, 0.04027113814, 0.07168655082, 0.1407337987, 0.2251392198, 0.3647222938, 0.5984486356, 0.9879607123, 1.637211516", \
            "0.02140849899, 0.02689226229, 0.04025647091, 0.07168774478, 0.1407344644, 0.2251392132, 0.3647127451, 0.5984470692, 0.9879814413, 1.637214268", \
            "0.02617870841, 0.03068067802, 0.04227358586, 0.07167662093, 0.14073564, 0.2251346784, 0.3647206498, 0.5984348073, 0.9879858889, 1.637206971", \
            "0.03322333717, 0.03841715437, 0.04812507463, 0.07410529473, 0.1407335316, 0.2251409757, 0.3647128933, 0.5984485442, 0.9879604248, 1.637204487", \
            "0.04673660174, 0.05345293815, 0.06569676182, 0.08767147017, 0.1448670248, 0.2251774276, 0.3647241864, 0.5984497222, 0.9879857005, 1.637219738", \
            "0.06823826231, 0.07766535381, 0.09454162522, 0.1227591863, 0.1714068862, 0.2389599173, 0.3667383305, 0.5984590395, 0.9879771737, 1.637173046", \
            "0.1021543367, 0.1154248885, 0.1394434889, 0.1793725686, 0.2419859709, 0.3013994556, 0.4052488869, 0.6094003616, 0.9879934481, 1.637232822", \
            "0.1571472738, 0.17567594, 0.2093305208, 0.2662010878, 0.3556765851, 0.4367236719, 0.5430458615, 0.706363615, 1.028705186, 1.639155595", \
            "0.2497497059, 0.2752718063, 0.3220976277, 0.4017938032, 0.529327529, 0.6461207753, 0.7955926417, 0.9901875662, 1.258577594, 1.763425613" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02610577293, 0.02972985029, 0.0374401499, 0.05389685146, 0.08942147061, 0.1325408668, 0.2036417821, 0.3224824393, 0.5202550138, 0.8505691724", \
            "0.03610555431, 0.03969358262, 0.04742413779, 0.06396025629, 0.0995959699, 0.142785502, 0.2139690603, 0.3329343213, 0.530980702, 0.8607002026", \
            "0.0439628285, 0.04845860081, 0.05667161153, 0.07321765051, 0.1088912407, 0.1521187461, 0.2233383955, 0.3423534809, 0.5404870663, 0.8704613295", \
            "0.05323942106, 0.05895029352, 0.06944895451, 0.08729524268, 0.1229921884, 0.1662460297, 0.2374992234, 0.3565534426, 0.5547562788, 0.8848482581", \
            "0.0691685166, 0.07719032077, 0.09200794231, 0.1170732568, 0.1566328673, 0.1999103077, 0.2711850125, 0.390276418, 0.5885413617, 0.9187651933", \
            "0.08997725079, 0.1013530845, 0.1226258901, 0.1590442655, 0.2162115873, 0.2674403508, 0.3390285409, 0.4581162841, 0.6563969834, 0.9866787159", \
            "0.1152776079, 0.1312205879, 0.1613857451, 0.2140353932, 0.2983302494, 0.3742547914, 0.4699076455, 0.5943515505, 0.7926096691, 1.122840203", \
            "0.1434865894, 0.1655045915, 0.207510247, 0.2819403046, 0.4040364362, 0.5164325021, 0.6592779885, 0.8396826972, 1.064927241, 1.395347335", \
            "0.1702438372, 0.2003330301, 0.2580293082, 0.3612659542, 0.5335787698, 0.6957052435, 0.9062063777, 1.176002102, 1.513476683, 1.932272307" \
          );
        }
        rise_transition (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01822101251, 0.02304845371, 0.03364481485, 0.05691679413, 0.1080213189, 0.1704480048, 0.2736369639, 0.4463805897, 0.7342187681, 1.213898401", \
            "0.02064662977, 0.02464493102, 0.03415000051, 0.05692594488, 0.1080200099, 0.1704483356, 0.2736384781, 0.4463810844, 0.734220454, 1.213900054", \
            "0.02561473539, 0.02890221945, 0.03710351072, 0.05771118862, 0.1080219238, 0.1704452919, 0.2736462648, 0.4463697783, 0.7342242809, 1.213883148", \
            "0.03301270542, 0.03691327988, 0.04411387944, 0.06196691197, 0.1084469858, 0.1704492282, 0.273642851, 0.446386405, 0.7342230441, 1.213900957", \
            "0.04757108407, 0.05295125337, 0.06267167177, 0.07916850043, 0.117554094, 0.1729320575, 0.2736398258, 0.446386405, 0.7342324718, 1.213902085", \
            "0.07057731038, 0.07850253516, 0.09266359966, 0.1159129704, 0.1525872362, 0.1969296293, 0.2834790339, 0.4466985778, 0.7342306282, 1.213883006", \
            "0.1057864171, 0.1176331292, 0.1388663976, 0.1736612263, 0.2264278007, 0.2738111831, 0.3422739812, 0.4779673851, 0.7391113255, 1.213918577", \
            "0.1600780657, 0.1774990503, 0.2090206906, 0.2612241557, 0.3408867165, 0.4107025461, 0.4983086303, 0.6137101068, 0.8240312352, 1.238930786", \
            "0.24694316, 0.2720954791, 0.3179243453, 0.3946388655, 0.5139588858, 0.6198215388, 0.7514953765, 0.9159393502, 1.124402548, 1.450133362" \
          );
        }
        cell_fall (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03506156261, 0.04026900113, 0.05142397396, 0.07541168921, 0.1275082292, 0.1909350766, 0.295631046, 0.4708789822, 0.7629237605, 1.250118938", \
            "0.04407784775, 0.04926679379, 0.06047758836, 0.08464158162, 0.1369730381, 0.2005488697, 0.3054544941, 0.4809450445, 0.7729076749, 1.259306214", \
            "0.05173245406, 0.05713382346, 0.06832363509, 0.09252167295, 0.1449634809, 0.2086185694, 0.3135900099, 0.4891087773, 0.7814537909, 1.268590508", \
            "0.06094073353, 0.06739091793, 0.07998470185, 0.1042876732, 0.1568197353, 0.2205655225, 0.325620997, 0.5012115647, 0.7936058172, 1.280737168", \
            "0.07760129662, 0.08618797008, 0.1023006967, 0.1313246969, 0.1848614698, 0.2487407874, 0.3539459052, 0.5296779306, 0.822202374, 1.309420431", \
            "0.09978081569, 0.1122749355, 0.135100232, 0.1740975898, 0.2392666507, 0.3053375574, 0.4107684333, 0.5867097097, 0.8794122936, 1.366829368", \
            "0.1278589216, 0.1461618207, 0.179507657, 0.2355850891, 0.324640297, 0.4086536689, 0.5245027732, 0.7010476734, 0.9940612096, 1.481716749", \
            "0.1675507218, 0.1929785431, 0.2398744313, 0.3198737896, 0.4470558954, 0.5635233966, 0.7161580665, 0.924172732, 1.223130667, 1.711301972", \
            "0.2259371926, 0.2607661044, 0.3253887489, 0.4367800814, 0.6166655488, 0.782640769, 0.9972797702, 1.278164031, 1.651810602, 2.169908578" \
          );
        }
        fall_transition (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01946811371, 0.02597483695, 0.04027038016, 0.07168460441, 0.1407336194, 0.2251376642, 0.3647143849, 0.5984369677, 0.9879764152, 1.637217492", \
            "0.01966925055, 0.02602470166, 0.04027378814, 0.07168774999, 0.1407348647, 0.2251390945, 0.3647218585, 0.5984450947, 0.9879582664, 1.637216716", \
            "0.02186737732, 0.02760179738, 0.04083031665, 0.0716897238, 0.1407357157, 0.2251346787, 0.3647176802, 0.5984506714, 0.9879608752, 1.63717477", \
            "0.02644411581, 0.03198687643, 0.04397219135, 0.07276711994, 0.1407340527, 0.2251412758, 0.3647269323, 0.5984494647, 0.9879829883, 1.637182786", \
            "0.03681203786, 0.04307882648, 0.0556704018, 0.08118149565, 0.1432922456, 0.2251682193, 0.364719469, 0.59845376, 0.9879911898, 1.637221079", \
            "0.05686403834, 0.06443331961, 0.07899346802, 0.1065745465, 0.1614256592, 0.2347579388, 0.3664446748, 0.5984407942, 0.9879560728, 1.637190774", \
            "0.09254158496, 0.1022554637, 0.1207814789, 0.1541311112, 0.2141747351, 0.2800760299, 0.394210772, 0.6073475557, 0.9880054567, 1.637181753", \
            "0.1492074686, 0.1627980438, 0.1885886023, 0.2337482893, 0.3093149519, 0.3849158647, 0.4965900699, 0.6786722457, 1.020018996, 1.640085377", \
            "0.2361054764, 0.2555780803, 0.2928885706, 0.3581926105, 0.4639925961, 0.5632897274, 0.6981136078, 0.8927451836, 1.191458991, 1.734751193" \
          );
        }
      }
    }
  }
}
