/* brwire generated this library: brwire characterize --twin hd --corner tt_025C_1v80 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hd__tt_025C_1v80.md */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit ( \
    1.0, \
    "pf" \
  );
  default_max_transition : 1.5;
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ( \
    "VSS", \
    0.0 \
  );
  voltage_map ( \
    "KAPWR", \
    1.8 \
  );
  voltage_map ( \
    "LOWLVPWR", \
    1.8 \
  );
  voltage_map ( \
    "VGND", \
    0.0 \
  );
  voltage_map ( \
    "VNB", \
    0.0 \
  );
  voltage_map ( \
    "VPB", \
    1.8 \
  );
  voltage_map ( \
    "VPWR", \
    1.8 \
  );
  voltage_map ( \
    "VPWRIN", \
    1.8 \
  );
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8;
    process : 1.0;
    temperature : 25.0;
    tree_type : "balanced_tree";
  }
  lu_table_template ("nldm_10x9") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
  }
  lu_table_template ("nldm_14x16") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16" \
    );
  }
  lu_table_template ("receiver_cap_10") {
    variable_1 : "input_net_transition";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10" \
    );
  }
  lu_table_template ("receiver_cap_14") {
    variable_1 : "input_net_transition";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14" \
    );
  }
  cell ("sky130_fd_sc_hd__inv_2") {
    area : 3.7536;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.004112255556;
      rise_capacitance : 0.004112633333;
      fall_capacitance : 0.004111877778;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_rise ("receiver_cap_14") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.0938898, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 0.873057, 1.08204, 1.29102, 1.5" \
          );
          values ( \
            "0.003679148148, 0.003694388889, 0.003750666667, 0.003851296296, 0.003926425926, 0.003977444444, 0.004074333333, 0.00413737037, 0.004222907407, 0.004292111111, 0.004364518519, 0.004432481481, 0.004496814815, 0.00455762963" \
          );
        }
        receiver_capacitance1_fall ("receiver_cap_14") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.0938898, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 0.873057, 1.08204, 1.29102, 1.5" \
          );
          values ( \
            "0.003238722222, 0.003287685185, 0.003330907407, 0.003361592593, 0.003374222222, 0.003381481481, 0.003391703704, 0.003398166667, 0.003407851852, 0.003414537037, 0.003419648148, 0.003423407407, 0.003426259259, 0.003428425926" \
          );
        }
        receiver_capacitance2_rise ("receiver_cap_14") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.0938898, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 0.873057, 1.08204, 1.29102, 1.5" \
          );
          values ( \
            "0.003521611111, 0.003575055556, 0.003677222222, 0.003896814815, 0.004158166667, 0.004418, 0.004957314815, 0.004981925926, 0.004889351852, 0.004813962963, 0.004737462963, 0.004666814815, 0.004600777778, 0.004538648148" \
          );
        }
        receiver_capacitance2_fall ("receiver_cap_14") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.0938898, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 0.873057, 1.08204, 1.29102, 1.5" \
          );
          values ( \
            "0.003599018519, 0.003631518519, 0.003677259259, 0.003759703704, 0.003852203704, 0.003946203704, 0.004153981481, 0.004350481481, 0.004746166667, 0.005166407407, 0.005515296296, 0.005620111111, 0.005643740741, 0.005648166667" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      max_capacitance : 0.2820475475;
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("nldm_14x16") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.0938898, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 0.873057, 1.08204, 1.29102, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00123601, 0.00214572, 0.00305542, 0.00417982, 0.00530423, 0.00755303, 0.0103326, 0.0131121, 0.0186712, 0.0324133, 0.0461553, 0.0801257, 0.114096, 0.198072, 0.282048" \
          );
          values ( \
            "0.01309459, 0.01653151, 0.02047374, 0.02421932, 0.02869384, 0.03306219, 0.04162945, 0.05207518, 0.06244103, 0.0830544, 0.1338186, 0.184478, 0.309577, 0.4346582, 0.7438147, 1.052827", \
            "0.0155599, 0.01877169, 0.02260253, 0.02632126, 0.03082271, 0.0352374, 0.04390142, 0.05445404, 0.06488763, 0.08561757, 0.1365058, 0.1872464, 0.3124293, 0.4375281, 0.7465146, 1.055969", \
            "0.02209265, 0.02504714, 0.02867287, 0.03227044, 0.03667261, 0.04104918, 0.04970247, 0.06029409, 0.07078534, 0.0916207, 0.1426812, 0.1935169, 0.3187587, 0.4440469, 0.7533234, 1.062525", \
            "0.03307857, 0.03787029, 0.04274598, 0.04692808, 0.05130967, 0.05556239, 0.06406154, 0.07454474, 0.08500173, 0.1058256, 0.1569857, 0.2079497, 0.333377, 0.4586901, 0.7679733, 1.077388", \
            "0.04254332, 0.04886286, 0.05525368, 0.06070238, 0.06658958, 0.0718252, 0.0809147, 0.09128647, 0.1016541, 0.1223818, 0.1734696, 0.2244287, 0.3500134, 0.475415, 0.7847681, 1.094225", \
            "0.05053198, 0.05817288, 0.06587833, 0.0724323, 0.07948799, 0.08574829, 0.096679, 0.1082515, 0.1185678, 0.1391991, 0.1902062, 0.2411045, 0.3667528, 0.4920784, 0.8017008, 1.110658", \
            "0.06578691, 0.07585632, 0.08605697, 0.09474549, 0.1040731, 0.1123256, 0.1266549, 0.1417303, 0.1548974, 0.1776161, 0.22833, 0.2791499, 0.4046667, 0.5299275, 0.8395707, 1.149128", \
            "0.07900941, 0.0909959, 0.1032308, 0.1136651, 0.1249311, 0.1348837, 0.1521481, 0.1702707, 0.1860431, 0.2131073, 0.2668379, 0.3174144, 0.4427343, 0.5681123, 0.87766, 1.187066", \
            "0.1055128, 0.1207096, 0.1364719, 0.1500437, 0.1647883, 0.1779012, 0.2007082, 0.2246586, 0.2454835, 0.2809993, 0.349828, 0.4045645, 0.5295215, 0.654486, 0.9639644, 1.273324", \
            "0.1296519, 0.1472603, 0.1656714, 0.1816627, 0.1991373, 0.214781, 0.242084, 0.2708537, 0.2959553, 0.3387463, 0.4213498, 0.4864815, 0.6165873, 0.7415175, 1.050406, 1.359929", \
            "0.1553937, 0.175205, 0.1960349, 0.2142449, 0.234233, 0.2522046, 0.2837737, 0.317275, 0.3464455, 0.3965106, 0.4928521, 0.5687037, 0.715013, 0.8399867, 1.148605, 1.457883", \
            "0.1801072, 0.2017676, 0.224647, 0.2447079, 0.266856, 0.2868032, 0.322008, 0.3595532, 0.3924055, 0.4488039, 0.5577307, 0.6432441, 0.8075661, 0.9385236, 1.246852, 1.555933", \
            "0.204127, 0.2273892, 0.2520373, 0.27373, 0.2977401, 0.3194213, 0.3578281, 0.3989373, 0.435053, 0.49723, 0.6175912, 0.7121335, 0.8932579, 1.0362, 1.345448, 1.654111", \
            "0.2276389, 0.2523382, 0.2785561, 0.3017036, 0.327351, 0.3505819, 0.3918658, 0.4361551, 0.475226, 0.542695, 0.6736296, 0.7765581, 0.9735926, 1.128462, 1.443853, 1.752455" \
          );
        }
        cell_fall ("nldm_14x16") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.0938898, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 0.873057, 1.08204, 1.29102, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00123601, 0.00214572, 0.00305542, 0.00417982, 0.00530423, 0.00755303, 0.0103326, 0.0131121, 0.0186712, 0.0324133, 0.0461553, 0.0801257, 0.114096, 0.198072, 0.282048" \
          );
          values ( \
            "0.007639857, 0.009085944, 0.01074514, 0.01232746, 0.01422909, 0.01609952, 0.01978539, 0.02430239, 0.02879665, 0.0377564, 0.05986783, 0.08194654, 0.1365121, 0.191072, 0.3259521, 0.4607986", \
            "0.009733883, 0.01116488, 0.01284714, 0.01446183, 0.01640085, 0.01829877, 0.02203046, 0.02658019, 0.03109637, 0.04008513, 0.06221754, 0.08431508, 0.138899, 0.1934654, 0.3283312, 0.4632112", \
            "0.01273955, 0.01504097, 0.01738992, 0.01939461, 0.02154744, 0.02345692, 0.02721533, 0.03180037, 0.03634607, 0.04537072, 0.06755366, 0.08967105, 0.1442755, 0.1988486, 0.3336883, 0.4685712", \
            "0.01592339, 0.01950358, 0.02317493, 0.02630996, 0.02971021, 0.03272732, 0.03799436, 0.04356927, 0.04844651, 0.05747524, 0.07968433, 0.1018189, 0.1564531, 0.2110209, 0.3458805, 0.4807652", \
            "0.01735139, 0.02204603, 0.02684227, 0.03095107, 0.03540001, 0.03934859, 0.04624871, 0.05352135, 0.05988473, 0.07086988, 0.09350019, 0.1156238, 0.1702422, 0.2248383, 0.3597376, 0.4945704", \
            "0.01767122, 0.02331028, 0.02906465, 0.03399523, 0.0393181, 0.0440646, 0.05232095, 0.06102233, 0.06864123, 0.08175496, 0.1074154, 0.1295127, 0.1840928, 0.2386535, 0.3735404, 0.5084361", \
            "0.01625007, 0.02367754, 0.0312408, 0.03771318, 0.04472339, 0.05093127, 0.06176889, 0.07317056, 0.08315114, 0.1002658, 0.1336165, 0.1602479, 0.2155269, 0.2699847, 0.404811, 0.5396489", \
            "0.01315761, 0.0220733, 0.03115891, 0.03893212, 0.04733133, 0.05481106, 0.06780627, 0.08147439, 0.09343366, 0.1139259, 0.1538097, 0.1854566, 0.2471778, 0.3015214, 0.436188, 0.5709516", \
            "0.003015027, 0.01468825, 0.02660817, 0.03680825, 0.04783415, 0.05764593, 0.07470833, 0.09269068, 0.1083673, 0.1352566, 0.187432, 0.2287244, 0.3086666, 0.3721841, 0.5073217, 0.641904", \
            "-0.009488261, 0.004425963, 0.01865793, 0.03085303, 0.04407872, 0.05580753, 0.07627466, 0.09785377, 0.1166988, 0.1489325, 0.2114652, 0.2608417, 0.3562222, 0.4317223, 0.5789354, 0.7131462", \
            "-0.02519146, -0.009130295, 0.007325533, 0.0214528, 0.03678874, 0.05043081, 0.07424589, 0.09932157, 0.1212477, 0.1588401, 0.2315967, 0.2891544, 0.3998915, 0.4872842, 0.6565706, 0.794019", \
            "-0.04196355, -0.02405735, -0.005658941, 0.01017256, 0.02738751, 0.04268567, 0.0694502, 0.09772872, 0.1223763, 0.164774, 0.2467561, 0.311494, 0.4361111, 0.5343117, 0.7240358, 0.8745946", \
            "-0.05948432, -0.03993893, -0.0197974, -0.002436717, 0.01644718, 0.03326434, 0.06271328, 0.09382144, 0.1210153, 0.1677269, 0.25827, 0.329641, 0.4670986, 0.5751954, 0.7836572, 0.9488092", \
            "-0.07754472, -0.05652347, -0.03481003, -0.01605744, 0.004354504, 0.02260269, 0.05450697, 0.08822818, 0.1177437, 0.168496, 0.2668847, 0.3445047, 0.4939049, 0.6111905, 0.8373117, 1.016054" \
          );
        }
        rise_transition ("nldm_14x16") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.0938898, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 0.873057, 1.08204, 1.29102, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00123601, 0.00214572, 0.00305542, 0.00417982, 0.00530423, 0.00755303, 0.0103326, 0.0131121, 0.0186712, 0.0324133, 0.0461553, 0.0801257, 0.114096, 0.198072, 0.282048" \
          );
          values ( \
            "0.008664511, 0.01253486, 0.01731811, 0.02209649, 0.02800368, 0.03390563, 0.04570335, 0.06029725, 0.07488395, 0.1040556, 0.1761588, 0.2482746, 0.426506, 0.6047005, 1.045345, 1.485777", \
            "0.008664492, 0.01253547, 0.01731827, 0.02209627, 0.02800214, 0.03390438, 0.04570995, 0.06029455, 0.07488652, 0.1040599, 0.1761351, 0.2482749, 0.4265039, 0.6047192, 1.045291, 1.486008", \
            "0.00989982, 0.01302252, 0.01732856, 0.02209769, 0.02799971, 0.03390312, 0.04570586, 0.06029794, 0.07488722, 0.1040545, 0.176152, 0.2482814, 0.4264758, 0.6047198, 1.045387, 1.486009", \
            "0.01624853, 0.01971368, 0.02261749, 0.02601489, 0.0306714, 0.03565549, 0.04631923, 0.06030084, 0.07487801, 0.1040455, 0.1761643, 0.2482561, 0.4264645, 0.6047871, 1.045222, 1.486003", \
            "0.0215824, 0.02575496, 0.03008696, 0.03391185, 0.03765307, 0.04173118, 0.05080687, 0.06313927, 0.07631098, 0.1041338, 0.1761613, 0.2482725, 0.4265262, 0.6047601, 1.045242, 1.48602", \
            "0.02638512, 0.03129471, 0.03629393, 0.04063417, 0.04540794, 0.04974059, 0.05747393, 0.06844853, 0.08043595, 0.1063213, 0.1761763, 0.2482295, 0.4264851, 0.6047874, 1.045383, 1.485862", \
            "0.03569192, 0.04223328, 0.04872502, 0.05419281, 0.06013169, 0.06544162, 0.07493594, 0.08509772, 0.09487539, 0.1169691, 0.1797618, 0.2485925, 0.4264907, 0.6046756, 1.045417, 1.485852", \
            "0.04354703, 0.05150076, 0.05942064, 0.06604995, 0.0731213, 0.07941014, 0.09034833, 0.1021039, 0.1127468, 0.1322704, 0.1889912, 0.2531762, 0.4264803, 0.6046968, 1.045252, 1.486079", \
            "0.05845242, 0.06897962, 0.07960528, 0.08852106, 0.09803658, 0.1063736, 0.1206837, 0.1357321, 0.1488735, 0.1718358, 0.2211037, 0.2763591, 0.4333134, 0.605105, 1.045415, 1.486075", \
            "0.07145142, 0.08381672, 0.09653275, 0.1074516, 0.1190516, 0.1292688, 0.1466418, 0.1648137, 0.1803903, 0.2072535, 0.2610187, 0.3100012, 0.4524694, 0.6135118, 1.045299, 1.4861", \
            "0.08497897, 0.09893142, 0.113559, 0.1261777, 0.1398534, 0.1518149, 0.1724896, 0.1939044, 0.2123225, 0.243522, 0.3045525, 0.3547718, 0.483812, 0.6337547, 1.047057, 1.485896", \
            "0.09784491, 0.1130103, 0.1291439, 0.1432386, 0.1585224, 0.1721663, 0.1957457, 0.2201889, 0.2410041, 0.2764438, 0.3445815, 0.3994816, 0.5217185, 0.6617394, 1.056584, 1.48605", \
            "0.1102666, 0.1263825, 0.1437789, 0.159113, 0.1759243, 0.1909439, 0.217095, 0.2443061, 0.2675937, 0.3070392, 0.3819308, 0.4419946, 0.5646295, 0.6956206, 1.072908, 1.489949", \
            "0.1224005, 0.1393713, 0.1577731, 0.1741209, 0.1922763, 0.2085003, 0.2369577, 0.2666527, 0.2921992, 0.3354647, 0.417453, 0.4819211, 0.6105656, 0.7339272, 1.094764, 1.499541" \
          );
        }
        fall_transition ("nldm_14x16") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.0938898, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 0.873057, 1.08204, 1.29102, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00123601, 0.00214572, 0.00305542, 0.00417982, 0.00530423, 0.00755303, 0.0103326, 0.0131121, 0.0186712, 0.0324133, 0.0461553, 0.0801257, 0.114096, 0.198072, 0.282048" \
          );
          values ( \
            "0.003416703, 0.004968538, 0.006890682, 0.008812703, 0.01118774, 0.01356579, 0.01831853, 0.02419103, 0.03006399, 0.0418108, 0.07085758, 0.09989582, 0.1716829, 0.2434628, 0.4209287, 0.5983429", \
            "0.003766891, 0.005075869, 0.006890409, 0.008813171, 0.01118958, 0.01356575, 0.01831787, 0.02418898, 0.03006518, 0.04181561, 0.07085575, 0.09988149, 0.1716906, 0.2434809, 0.4208902, 0.5984365", \
            "0.006240281, 0.007751942, 0.009283788, 0.01061942, 0.01246541, 0.01445891, 0.01870341, 0.0242616, 0.0300647, 0.04181498, 0.0708511, 0.09990103, 0.1716911, 0.2434525, 0.4208889, 0.5983801", \
            "0.0105899, 0.01281929, 0.01510293, 0.01708045, 0.01926098, 0.02124039, 0.02473414, 0.02889966, 0.03351411, 0.04355569, 0.07093465, 0.09989749, 0.171692, 0.2434708, 0.4208899, 0.5983334", \
            "0.01476891, 0.01768306, 0.02061316, 0.02312007, 0.0258529, 0.02830171, 0.03264984, 0.03737965, 0.04160786, 0.04987253, 0.07393003, 0.1007152, 0.1716945, 0.2434805, 0.4209478, 0.5983753", \
            "0.01848163, 0.02199658, 0.02549843, 0.02847202, 0.03169373, 0.03455833, 0.03963328, 0.04507725, 0.04993466, 0.05850354, 0.07975435, 0.1043327, 0.1718942, 0.2434536, 0.4209516, 0.5984245", \
            "0.02594708, 0.03058117, 0.03519987, 0.03907741, 0.04324984, 0.04693732, 0.05340146, 0.06026323, 0.06633511, 0.07697256, 0.09842712, 0.1188412, 0.1784713, 0.2449813, 0.4209442, 0.5984027", \
            "0.03266823, 0.0382458, 0.04377558, 0.04843548, 0.05342297, 0.05782014, 0.06549549, 0.07355504, 0.08067372, 0.09310417, 0.1178897, 0.1383613, 0.1912794, 0.2525631, 0.4211155, 0.5984078", \
            "0.04640543, 0.05367893, 0.06094851, 0.06705076, 0.07356838, 0.07931092, 0.08932651, 0.09977999, 0.108953, 0.1247698, 0.1560038, 0.1814017, 0.232704, 0.2840467, 0.4338288, 0.6004723", \
            "0.0590053, 0.06765138, 0.07629382, 0.08359931, 0.09143893, 0.09830071, 0.1102705, 0.1227914, 0.1336795, 0.1524791, 0.1892004, 0.2189776, 0.2781087, 0.327039, 0.4608467, 0.6151925", \
            "0.07237902, 0.08231516, 0.09237895, 0.1008251, 0.1099549, 0.117985, 0.1318504, 0.1464447, 0.1590984, 0.1807955, 0.2231001, 0.2571164, 0.3243649, 0.3791416, 0.5017419, 0.6437117", \
            "0.08519175, 0.09623811, 0.1074913, 0.1170045, 0.1272529, 0.1362581, 0.1519479, 0.1683118, 0.1825211, 0.2068773, 0.2543641, 0.2923021, 0.3668676, 0.427322, 0.550367, 0.6812375", \
            "0.0976013, 0.1096255, 0.12192, 0.1323793, 0.1436412, 0.1535883, 0.1708863, 0.1889074, 0.2045733, 0.2315523, 0.2836783, 0.3250939, 0.4064171, 0.4721826, 0.6034001, 0.7251274", \
            "0.1097078, 0.1225725, 0.135781, 0.1471596, 0.1593641, 0.1702013, 0.1889602, 0.2086127, 0.2256985, 0.2548852, 0.3114076, 0.3563263, 0.443974, 0.5146228, 0.6549385, 0.7740288" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__buf_8") {
    area : 15.0144;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.006168694444;
      rise_capacitance : 0.006168722222;
      fall_capacitance : 0.006168666667;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_rise ("receiver_cap_10") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.005552537037, 0.005577703704, 0.005650703704, 0.005781166667, 0.005954648148, 0.006186851852, 0.006313092593, 0.006411296296, 0.006610425926, 0.00678537037" \
          );
        }
        receiver_capacitance1_fall ("receiver_cap_10") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.004882592593, 0.00494962963, 0.005006074074, 0.005046944444, 0.005074185185, 0.005096222222, 0.005109185185, 0.005118611111, 0.005131481481, 0.005139203704" \
          );
        }
        receiver_capacitance2_rise ("receiver_cap_10") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.005281944444, 0.005334851852, 0.005468296296, 0.005783166667, 0.006414425926, 0.007280037037, 0.007347240741, 0.007246981481, 0.007037888889, 0.006858388889" \
          );
        }
        receiver_capacitance2_fall ("receiver_cap_10") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.005416388889, 0.005456333333, 0.005511666667, 0.005611, 0.005831462963, 0.006315277778, 0.006726259259, 0.007022351852, 0.008155222222, 0.008455425926" \
          );
        }
      }
    }
    pin ("X") {
      direction : "output";
      max_capacitance : 1.137421132;
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("nldm_10x9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00150846, 0.00455092, 0.00914036, 0.0137298, 0.0414217, 0.124966, 0.377013, 1.13742" \
          );
          values ( \
            "0.04147134, 0.0430049, 0.04709822, 0.05250661, 0.05748549, 0.08485341, 0.1629182, 0.3954044, 1.095384", \
            "0.04372842, 0.04526154, 0.04935492, 0.05476271, 0.05973923, 0.08711231, 0.1652224, 0.3976763, 1.097698", \
            "0.04893092, 0.0504644, 0.05455566, 0.05995279, 0.06491579, 0.09221828, 0.1703748, 0.4028744, 1.10291", \
            "0.06095879, 0.06247432, 0.06651242, 0.07184149, 0.07674494, 0.1038638, 0.1820923, 0.4148197, 1.11473", \
            "0.08206002, 0.08373348, 0.08806656, 0.09361599, 0.09862317, 0.1258113, 0.2039456, 0.4368533, 1.137223", \
            "0.1082058, 0.1103585, 0.1156805, 0.1220293, 0.1274733, 0.1552432, 0.233459, 0.4664171, 1.166492", \
            "0.1238829, 0.1264727, 0.1328251, 0.1402165, 0.1462938, 0.1751242, 0.2531111, 0.4861185, 1.186245", \
            "0.1326066, 0.1355347, 0.142742, 0.1510704, 0.1578302, 0.1880493, 0.2659937, 0.4989091, 1.199463", \
            "0.1389959, 0.1424863, 0.1511647, 0.161236, 0.1693392, 0.2033049, 0.2817374, 0.5141607, 1.214825", \
            "0.1350826, 0.138949, 0.1487115, 0.1601536, 0.1693808, 0.2072116, 0.2868872, 0.5189088, 1.21907" \
          );
        }
        cell_fall ("nldm_10x9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00150846, 0.00455092, 0.00914036, 0.0137298, 0.0414217, 0.124966, 0.377013, 1.13742" \
          );
          values ( \
            "0.06680742, 0.06834382, 0.07221677, 0.07685278, 0.08072127, 0.09802817, 0.1362612, 0.2386729, 0.5441724", \
            "0.06916907, 0.0707038, 0.07457533, 0.07921112, 0.08307875, 0.1004009, 0.1386448, 0.2410709, 0.5465372", \
            "0.0750495, 0.07657901, 0.08043807, 0.08506224, 0.08892186, 0.1062327, 0.1444827, 0.2469064, 0.5523351", \
            "0.08934151, 0.09086747, 0.09471749, 0.09932672, 0.1031694, 0.120443, 0.158706, 0.2611596, 0.5665596", \
            "0.1229339, 0.1244512, 0.1282744, 0.1328528, 0.1366736, 0.1539192, 0.1922534, 0.2947782, 0.600285", \
            "0.1873926, 0.1892746, 0.193964, 0.1994562, 0.2039263, 0.222902, 0.2625171, 0.3651971, 0.67061", \
            "0.2434515, 0.2456581, 0.2511692, 0.2576468, 0.2628929, 0.2845365, 0.3263111, 0.4301274, 0.7353271", \
            "0.2908416, 0.2932902, 0.2994339, 0.3066859, 0.3125715, 0.33665, 0.3807086, 0.4852752, 0.7906894", \
            "0.3812604, 0.3840944, 0.3912773, 0.3998261, 0.4068105, 0.4353566, 0.4847599, 0.591333, 0.8970231", \
            "0.459075, 0.462173, 0.4700944, 0.4795954, 0.4873894, 0.5194015, 0.573791, 0.6828788, 0.9881593" \
          );
        }
        rise_transition ("nldm_10x9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00150846, 0.00455092, 0.00914036, 0.0137298, 0.0414217, 0.124966, 0.377013, 1.13742" \
          );
          values ( \
            "0.01019081, 0.01149121, 0.01528404, 0.02091693, 0.02659902, 0.0620099, 0.1713799, 0.5019554, 1.499377", \
            "0.01019105, 0.01149005, 0.01528138, 0.02091667, 0.02660429, 0.06201561, 0.1713758, 0.5019526, 1.499574", \
            "0.01019095, 0.01148798, 0.01528447, 0.02092567, 0.02660704, 0.06201831, 0.1713739, 0.5019552, 1.499575", \
            "0.01024842, 0.01155396, 0.0153524, 0.02099187, 0.02666908, 0.06203386, 0.171377, 0.5019761, 1.499242", \
            "0.01242392, 0.01363996, 0.01720312, 0.02254829, 0.02801175, 0.06248067, 0.1713922, 0.5020313, 1.499459", \
            "0.01728748, 0.01854111, 0.02191411, 0.02674492, 0.03164701, 0.06425067, 0.1719555, 0.5020159, 1.499432", \
            "0.02169963, 0.02312384, 0.02679965, 0.03152773, 0.03607493, 0.06649085, 0.1725735, 0.5023539, 1.499398", \
            "0.02540194, 0.02700018, 0.03102803, 0.0359744, 0.04044377, 0.06911308, 0.1731111, 0.5026739, 1.499524", \
            "0.0322841, 0.03421635, 0.03901753, 0.04468035, 0.04946512, 0.07587945, 0.1748245, 0.5032376, 1.499898", \
            "0.03803978, 0.04020065, 0.04565265, 0.05203836, 0.0572781, 0.08314926, 0.1771813, 0.5036909, 1.499908" \
          );
        }
        fall_transition ("nldm_10x9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00150846, 0.00455092, 0.00914036, 0.0137298, 0.0414217, 0.124966, 0.377013, 1.13742" \
          );
          values ( \
            "0.01210729, 0.01300254, 0.01527003, 0.01811229, 0.02068597, 0.03478202, 0.07574715, 0.2054908, 0.6066714", \
            "0.01210707, 0.01300217, 0.01526893, 0.01811184, 0.02068266, 0.03478156, 0.07574614, 0.2054764, 0.6066292", \
            "0.01210731, 0.01300264, 0.01527018, 0.0181133, 0.02068753, 0.03478564, 0.07574914, 0.2054794, 0.606691", \
            "0.01210712, 0.01300325, 0.01527344, 0.01812725, 0.02070633, 0.034815, 0.07575366, 0.2055027, 0.6066895", \
            "0.01221389, 0.01311822, 0.01540572, 0.01828565, 0.02087712, 0.03495128, 0.07581414, 0.2055079, 0.6066895", \
            "0.01726415, 0.0182458, 0.02068087, 0.02354715, 0.02599496, 0.03889611, 0.07778927, 0.205764, 0.6066924", \
            "0.022199, 0.02331701, 0.026115, 0.02938402, 0.03206506, 0.04469709, 0.0817935, 0.207256, 0.6067212", \
            "0.02643925, 0.02764178, 0.03071625, 0.03434026, 0.03728308, 0.05030362, 0.08571506, 0.2090252, 0.6071868", \
            "0.03444651, 0.03577091, 0.03926126, 0.0435001, 0.0469533, 0.06143506, 0.09488905, 0.2124254, 0.6084015", \
            "0.04110923, 0.0424846, 0.04624769, 0.05090059, 0.05474977, 0.07070045, 0.1038364, 0.2162496, 0.6094658" \
          );
        }
      }
    }
  }
}
