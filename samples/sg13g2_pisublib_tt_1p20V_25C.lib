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
      capacitance : 0.002806912483;
      rise_capacitance : 0.002806912483;
      fall_capacitance : 0.002707751071;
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
      capacitance : 0.002776326524;
      rise_capacitance : 0.002776326524;
      fall_capacitance : 0.002695801355;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002893072475;
      rise_capacitance : 0.002893072475;
      fall_capacitance : 0.002696353983;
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
  cell (sg13g2_nor2_1) {
    area : 7.2576;
    pin (A) {
      direction : "input";
      capacitance : 0.002804452833;
      rise_capacitance : 0.002793795371;
      fall_capacitance : 0.002804452833;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00278134588;
      rise_capacitance : 0.00278134588;
      fall_capacitance : 0.002638388965;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : "output";
      function : "!(A+B)";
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
            "0.04383912815, 0.05110214464, 0.0667672642, 0.1005958968, 0.1741494057, 0.2636921168, 0.4115140835, 0.6590513495, 1.07176676, 1.75956245", \
            "0.05275004791, 0.05994148551, 0.0755763826, 0.1095185841, 0.1833184197, 0.273058826, 0.4211371036, 0.6689267727, 1.081069942, 1.76809121", \
            "0.0601662831, 0.06732484094, 0.08288815524, 0.1167966026, 0.1906664121, 0.2804947398, 0.4286835402, 0.6764617184, 1.088985095, 1.77592973", \
            "0.06925538723, 0.07748840533, 0.09345855173, 0.1273007379, 0.2011850708, 0.2910809695, 0.4393508959, 0.6872313134, 1.100039756, 1.787934065", \
            "0.08437596363, 0.09468033331, 0.1145458362, 0.1516419224, 0.2255334329, 0.3154892973, 0.4638746848, 0.711902459, 1.12483859, 1.81265334", \
            "0.1030158381, 0.1172814516, 0.143861301, 0.1909866335, 0.2740256964, 0.3642022495, 0.512713848, 0.7608899735, 1.174025696, 1.862048929", \
            "0.123669793, 0.1439240359, 0.1812578266, 0.2455949392, 0.3524271783, 0.458160266, 0.6107061703, 0.8591463058, 1.272482107, 1.960751009", \
            "0.1504607177, 0.1779555226, 0.2289862238, 0.3173462723, 0.4621272972, 0.5999836252, 0.7882106884, 1.055719494, 1.469693204, 2.158182834", \
            "0.1867786999, 0.223646445, 0.2923891282, 0.4120792286, 0.609175025, 0.7959089276, 1.045121053, 1.384723503, 1.857173169, 2.553868025" \
          );
        }
        rise_transition (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02887418371, 0.03850302571, 0.05966633353, 0.1061650217, 0.2083556472, 0.3332720742, 0.5398606888, 0.8857633105, 1.462267304, 2.42311748", \
            "0.02894593822, 0.03852981189, 0.05966918689, 0.1061648954, 0.2083644251, 0.3332854244, 0.5398690911, 0.8857835427, 1.462250104, 2.423142436", \
            "0.03034081881, 0.0392559242, 0.05973929909, 0.10617057, 0.20836496, 0.3332793321, 0.5398731784, 0.8857780965, 1.462290104, 2.423098575", \
            "0.03473401979, 0.04288298196, 0.06197267533, 0.1063150589, 0.2083564783, 0.333284028, 0.539874955, 0.8857822146, 1.462259517, 2.423119375", \
            "0.04551402492, 0.0544417301, 0.07267547282, 0.1127321988, 0.209215393, 0.3332871554, 0.5398755508, 0.8857765086, 1.46228994, 2.423153441", \
            "0.06592733376, 0.07602119702, 0.09634121627, 0.1367945745, 0.2230141873, 0.3384713194, 0.5398980639, 0.8857703714, 1.462284444, 2.42307876", \
            "0.103220274, 0.1151892352, 0.1390566019, 0.1848388481, 0.2728550763, 0.374832192, 0.5586725498, 0.8886674762, 1.462312309, 2.423164425", \
            "0.1630569229, 0.1783716763, 0.2087293184, 0.265563376, 0.368626647, 0.4784782945, 0.6463443378, 0.941688253, 1.477800635, 2.423176995", \
            "0.2528112976, 0.2734662982, 0.3147160211, 0.3908865417, 0.5234881521, 0.6569746432, 0.8488308844, 1.138324787, 1.612395414, 2.480491802" \
          );
        }
        cell_fall (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02327338796, 0.02627734917, 0.03258415642, 0.04587288798, 0.07432347583, 0.1087448437, 0.1654332569, 0.2601274988, 0.4177203859, 0.6803367846", \
            "0.03379995786, 0.03684860057, 0.04312834253, 0.05648319437, 0.08501287606, 0.1194778716, 0.1762122878, 0.2709814342, 0.4287164294, 0.6913481245", \
            "0.04181791436, 0.0457351488, 0.05288511378, 0.06622607912, 0.09478842393, 0.129276561, 0.1860330682, 0.2808262208, 0.4386123166, 0.7013724714", \
            "0.05158693098, 0.05658292726, 0.06571583753, 0.0810555201, 0.1096143241, 0.1441141309, 0.2008861407, 0.2957019815, 0.4535178194, 0.7163565076", \
            "0.06903360092, 0.07609914989, 0.08909141882, 0.1109537969, 0.1449913755, 0.1794822519, 0.2362359754, 0.3310505122, 0.488891503, 0.7517907343", \
            "0.09320279743, 0.1033731889, 0.1222785658, 0.1544181249, 0.2045000532, 0.2491084069, 0.3075139516, 0.4022162077, 0.5599970011, 0.8228889535", \
            "0.1250360007, 0.1395826368, 0.1669317186, 0.2142541041, 0.2891477149, 0.3560326571, 0.4397777887, 0.545406838, 0.702883845, 0.9655492974", \
            "0.1654051142, 0.1858670469, 0.2247394954, 0.2930987575, 0.4037984212, 0.5044007004, 0.6310806657, 0.7898213304, 0.9866417022, 1.251507956", \
            "0.2150520324, 0.2433732445, 0.2976568691, 0.3943079971, 0.5539876238, 0.702260793, 0.8923289796, 1.133149612, 1.431535388, 1.798887737" \
          );
        }
        fall_transition (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01404669988, 0.01771126165, 0.02562765944, 0.04290379746, 0.08084182123, 0.1272064905, 0.2038546748, 0.332165602, 0.545962482, 0.9022463838", \
            "0.01659835112, 0.01945918886, 0.02633378596, 0.04291551368, 0.08084518968, 0.1272074756, 0.2038570745, 0.3321624833, 0.5459607812, 0.9022301972", \
            "0.02129937036, 0.02371748296, 0.02940724533, 0.04412986436, 0.08086081636, 0.1272093912, 0.2038607557, 0.3321595672, 0.5459568565, 0.9022220867", \
            "0.02791743936, 0.03094630438, 0.0365129656, 0.04874513255, 0.08187729612, 0.1272233013, 0.2038549954, 0.3321670902, 0.5459717442, 0.9022467686", \
            "0.04153276759, 0.0457974067, 0.05342106589, 0.06620883476, 0.09226773005, 0.1313205004, 0.2039778026, 0.3321738783, 0.5459731198, 0.9022556319", \
            "0.06387770326, 0.07030891657, 0.08162909882, 0.09992235915, 0.1282239653, 0.1577657586, 0.2175766054, 0.3340825753, 0.5459759045, 0.902250223", \
            "0.09933133129, 0.1092604916, 0.1267495101, 0.1547274096, 0.1962873641, 0.2329732368, 0.2809925385, 0.3722885317, 0.5564960725, 0.9022638304", \
            "0.1551707073, 0.1704197968, 0.1974416507, 0.2409739568, 0.3052930191, 0.3604159043, 0.4285839451, 0.5157291124, 0.6537083532, 0.9419157669", \
            "0.2451423648, 0.26814105, 0.3092147644, 0.3760319587, 0.4760098975, 0.5620288578, 0.6667329079, 0.7955260299, 0.9559124837, 1.175102493" \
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
            "0.03514412798, 0.04265665678, 0.05869404909, 0.09291921544, 0.1667644928, 0.256419134, 0.4043047104, 0.6517754872, 1.064517326, 1.752319887", \
            "0.04308656637, 0.05034388252, 0.06617309487, 0.1004617097, 0.1746405773, 0.2645619752, 0.4127445823, 0.6603692115, 1.072648925, 1.759875431", \
            "0.05069764213, 0.0581626638, 0.07374568175, 0.1078560467, 0.1820688724, 0.2721041913, 0.4204258278, 0.6682288122, 1.080695134, 1.767837152", \
            "0.05892308636, 0.06855990518, 0.08573043614, 0.11951475, 0.1935759507, 0.2836538632, 0.4320843541, 0.6800484475, 1.092759313, 1.77992087", \
            "0.07303806503, 0.08590104563, 0.1091814783, 0.1482784288, 0.2217482833, 0.3116369275, 0.4600692615, 0.7081544866, 1.121103756, 1.808766556", \
            "0.09193182552, 0.1091537662, 0.1408250225, 0.1945273853, 0.280034657, 0.3692770641, 0.5172310162, 0.7651281422, 1.178116702, 1.866010259", \
            "0.1169781583, 0.1397613598, 0.1821599473, 0.255754554, 0.3746387684, 0.4843861722, 0.6341065373, 0.8809504784, 1.293294211, 1.980941118", \
            "0.1496614222, 0.1797840328, 0.2360030826, 0.3346628142, 0.4982807653, 0.6518535413, 0.8520316397, 1.116170777, 1.526445184, 2.212478393", \
            "0.1914706611, 0.2312535701, 0.3057660693, 0.4369750068, 0.6568798458, 0.8678627187, 1.147994256, 1.517081638, 1.99667643, 2.68125964" \
          );
        }
        rise_transition (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0288411655, 0.03849232285, 0.05966282513, 0.1061679679, 0.208360204, 0.3332789289, 0.5398666419, 0.8857850232, 1.462298053, 2.423139141", \
            "0.03007231581, 0.03868290188, 0.05965440897, 0.106167448, 0.2083628069, 0.3332753599, 0.5398593091, 0.8857578749, 1.462285975, 2.423104181", \
            "0.03466228345, 0.0421170319, 0.06059242687, 0.1061658742, 0.208362287, 0.3332794679, 0.5398647732, 0.8857752216, 1.462249856, 2.423140851", \
            "0.04352267494, 0.04962803821, 0.06566279934, 0.1070540871, 0.2083597285, 0.333277814, 0.5398651371, 0.8857627857, 1.462277527, 2.423061006", \
            "0.05707448915, 0.06657245152, 0.08389789177, 0.1182954839, 0.209735435, 0.3332836971, 0.539855595, 0.8857866734, 1.462273495, 2.423146604", \
            "0.07876598222, 0.09144263704, 0.1145192115, 0.1542574196, 0.2309622762, 0.3403006985, 0.539881435, 0.8857916926, 1.462255124, 2.423106002", \
            "0.1125909012, 0.1294948255, 0.1608198704, 0.2144614513, 0.3015736292, 0.3929555096, 0.564912175, 0.887946223, 1.462293926, 2.423088851", \
            "0.167358192, 0.1896972934, 0.2313615238, 0.3043124329, 0.4234991915, 0.5348364155, 0.6875196175, 0.9604986196, 1.478576293, 2.423187192", \
            "0.2595237782, 0.2889870266, 0.3442369879, 0.4414148807, 0.603907526, 0.758065819, 0.9604493187, 1.232014266, 1.66468389, 2.491069592" \
          );
        }
        cell_fall (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02011253823, 0.0230608884, 0.02925351304, 0.04233996802, 0.07053524511, 0.1047925483, 0.1613378019, 0.2559175802, 0.4134383623, 0.6759771106", \
            "0.02953010117, 0.03325377546, 0.03969432109, 0.05289020357, 0.08124049356, 0.1155860369, 0.1722071912, 0.26687617, 0.4245357082, 0.6871110897", \
            "0.03577889885, 0.0405861785, 0.04888771261, 0.06256026295, 0.09096775584, 0.1253609375, 0.1820244616, 0.2767365063, 0.4344506322, 0.6971609897", \
            "0.04317828696, 0.04937408416, 0.06010206877, 0.0770795643, 0.105713965, 0.1401417365, 0.1968470243, 0.2915993508, 0.4493585656, 0.7121529235", \
            "0.0559255915, 0.06474765278, 0.08014926643, 0.104602764, 0.140800528, 0.1753777745, 0.2321016645, 0.3268898096, 0.4846992556, 0.747575854", \
            "0.07283402776, 0.08553171287, 0.1079619472, 0.1440673915, 0.1976918693, 0.2440655238, 0.3032144812, 0.3979313605, 0.5557188882, 0.8186205441", \
            "0.0937884066, 0.1119510161, 0.1444037879, 0.1975526083, 0.2779375782, 0.3477382469, 0.433741849, 0.5409343086, 0.6984555522, 0.9611773615", \
            "0.1175279777, 0.1431440834, 0.1894098368, 0.2664249921, 0.3854424822, 0.4906682918, 0.6210707439, 0.7826626067, 0.9815185392, 1.246946304", \
            "0.1404717735, 0.1760061612, 0.2409260383, 0.3505782451, 0.5233472543, 0.6791009847, 0.8753686583, 1.121066179, 1.423040484, 1.792920513" \
          );
        }
        fall_transition (TIMING_DELAY_9x10_1p20V) {
          index_1 ("0.0186, 0.04239, 0.06399, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.002199, 0.004837, 0.01064, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.009882354828, 0.01343446692, 0.02126331928, 0.03848609615, 0.07635946132, 0.1226634973, 0.1992391678, 0.327464789, 0.5411650208, 0.8973558212", \
            "0.01431552148, 0.01649643588, 0.02258255529, 0.03849193871, 0.07635926024, 0.1226610431, 0.1992399565, 0.3274587613, 0.5411639288, 0.8973566567", \
            "0.01907025873, 0.02165187678, 0.02653024155, 0.04021108777, 0.0763588127, 0.1226622523, 0.1992416234, 0.3274575265, 0.5411640979, 0.8973277405", \
            "0.02545320182, 0.02866964029, 0.03442688137, 0.04560149904, 0.07767180936, 0.1226650364, 0.1992424484, 0.3274663428, 0.5411770663, 0.8973557671", \
            "0.03843509202, 0.04306174521, 0.05107206883, 0.06410918545, 0.08899474719, 0.1272446806, 0.1993623942, 0.3274707226, 0.5411769563, 0.8973309899", \
            "0.05966533069, 0.06665859573, 0.07866651206, 0.09753526679, 0.1261124216, 0.1548821711, 0.213688398, 0.3295276631, 0.5411751886, 0.8973559634", \
            "0.09404125218, 0.1046420726, 0.1229636989, 0.1517474055, 0.1938935505, 0.2307404016, 0.2785571175, 0.3686684546, 0.5520226939, 0.8973651102", \
            "0.1501894681, 0.1660796562, 0.1938661681, 0.237924718, 0.3026625998, 0.3580198881, 0.4263164324, 0.5135193202, 0.6504028651, 0.9375203755", \
            "0.2444512118, 0.2677046579, 0.3090441424, 0.3757941847, 0.475024785, 0.5605255238, 0.6648689987, 0.793426543, 0.953714619, 1.172189273" \
          );
        }
      }
    }
  }
}
