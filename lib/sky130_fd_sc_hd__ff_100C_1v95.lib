/* brwire generated this library: brwire characterize --twin hd --corner ff_100C_1v95 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hd__ff_100C_1v95.md */
library ("sky130_fd_sc_hd__ff_100C_1v95") {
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
  default_operating_conditions : "ff_100C_1v95";
  voltage_map ( \
    "VPWR", \
    1.95 \
  );
  voltage_map ( \
    "VSS", \
    0.0 \
  );
  voltage_map ( \
    "KAPWR", \
    1.95 \
  );
  voltage_map ( \
    "LOWLVPWR", \
    1.95 \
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
    1.95 \
  );
  voltage_map ( \
    "VPWRIN", \
    1.95 \
  );
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  nom_process : 1.0;
  nom_temperature : 100.0;
  nom_voltage : 1.95;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  operating_conditions ("ff_100C_1v95") {
    voltage : 1.95;
    process : 1.0;
    temperature : 100.0;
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
  lu_table_template ("nldm_11x15") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15" \
    );
  }
  lu_table_template ("receiver_cap_10") {
    variable_1 : "input_net_transition";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10" \
    );
  }
  lu_table_template ("receiver_cap_11") {
    variable_1 : "input_net_transition";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11" \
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
      capacitance : 0.004427007692;
      rise_capacitance : 0.004427410256;
      fall_capacitance : 0.004426605128;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_rise ("receiver_cap_11") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.003870991453, 0.003933709402, 0.00405808547, 0.004251299145, 0.004507247863, 0.004644820513, 0.004721247863, 0.004848017094, 0.004949504274, 0.005125333333, 0.005253760684" \
          );
        }
        receiver_capacitance1_fall ("receiver_cap_11") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.003726358974, 0.003797247863, 0.003863487179, 0.003920410256, 0.003982222222, 0.004016786325, 0.004038, 0.004066273504, 0.004082735043, 0.004103709402, 0.004115384615" \
          );
        }
        receiver_capacitance2_rise ("receiver_cap_11") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.003970991453, 0.004176632479, 0.004320017094, 0.004575333333, 0.005228957265, 0.005342495726, 0.005266991453, 0.005130324786, 0.005023931624, 0.004842957265, 0.004712461538" \
          );
        }
        receiver_capacitance2_fall ("receiver_cap_11") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.00383434188, 0.00389808547, 0.003982222222, 0.004117555556, 0.004421042735, 0.004740905983, 0.005129777778, 0.005753282051, 0.005845931624, 0.005845247863, 0.005836666667" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      max_capacitance : 0.3180501229;
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("nldm_11x15") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0012574, 0.00316211, 0.00555709, 0.00675459, 0.00795208, 0.0109635, 0.013975, 0.0199979, 0.0351443, 0.0502908, 0.0883809, 0.126471, 0.22226, 0.31805" \
          );
          values ( \
            "0.01105775, 0.01415368, 0.02133548, 0.02973207, 0.03380276, 0.03783075, 0.0478267, 0.05772995, 0.0774029, 0.126609, 0.1756996, 0.298988, 0.4222575, 0.7322039, 1.04212", \
            "0.01289662, 0.01567213, 0.022526, 0.03088809, 0.03498515, 0.03904768, 0.04913961, 0.05912324, 0.07890844, 0.1282599, 0.1774232, 0.3008055, 0.424105, 0.7339995, 1.043909", \
            "0.01671578, 0.02020915, 0.02674005, 0.03476938, 0.03878187, 0.04279129, 0.05283026, 0.06281761, 0.08266494, 0.1321676, 0.1814288, 0.3049443, 0.4283116, 0.7383478, 1.048307", \
            "0.02131008, 0.0259771, 0.03549033, 0.04510087, 0.04924828, 0.05308454, 0.06281052, 0.07259935, 0.09222717, 0.1416087, 0.1908732, 0.3144528, 0.4378558, 0.7480012, 1.058029", \
            "0.02995828, 0.03583364, 0.04816856, 0.0611247, 0.06692351, 0.07238803, 0.08494147, 0.09623538, 0.1162379, 0.1647111, 0.2135744, 0.3368018, 0.4601248, 0.7701191, 1.080094", \
            "0.03871854, 0.04554526, 0.05978349, 0.07482685, 0.08164364, 0.08811019, 0.1031562, 0.1168262, 0.1412227, 0.1923665, 0.2405717, 0.363005, 0.4859016, 0.795641, 1.105432", \
            "0.04687216, 0.05446948, 0.07025174, 0.08683734, 0.09435601, 0.1015191, 0.1182656, 0.1336118, 0.1612747, 0.2193905, 0.26846, 0.3899199, 0.5123901, 0.8214267, 1.131106", \
            "0.06413086, 0.07305067, 0.09163065, 0.1110092, 0.1197556, 0.1280481, 0.147476, 0.165396, 0.1980611, 0.268167, 0.3274077, 0.4525512, 0.5736695, 0.8810771, 1.189933", \
            "0.08059493, 0.09043742, 0.1111798, 0.132841, 0.1425583, 0.1517911, 0.1733114, 0.1930945, 0.2292529, 0.3077417, 0.3749828, 0.5155798, 0.6366783, 0.9420981, 1.249846", \
            "0.1165726, 0.1277328, 0.1519691, 0.1775671, 0.1890878, 0.199977, 0.2252989, 0.2484838, 0.2905759, 0.3821648, 0.4618969, 0.6320089, 0.7750534, 1.083338, 1.388276", \
            "0.1519207, 0.1637988, 0.1903334, 0.2188864, 0.2317512, 0.2439588, 0.2723449, 0.2982386, 0.3451385, 0.4465968, 0.5350143, 0.7259317, 0.8887282, 1.227803, 1.529914" \
          );
        }
        cell_fall ("nldm_11x15") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0012574, 0.00316211, 0.00555709, 0.00675459, 0.00795208, 0.0109635, 0.013975, 0.0199979, 0.0351443, 0.0502908, 0.0883809, 0.126471, 0.22226, 0.31805" \
          );
          values ( \
            "0.006679227, 0.00796304, 0.01093368, 0.01444547, 0.01616221, 0.01786438, 0.0221118, 0.02633403, 0.03473768, 0.05580617, 0.07684445, 0.1297159, 0.1825745, 0.3154661, 0.4483671", \
            "0.008188996, 0.009659382, 0.01260925, 0.01615516, 0.01788936, 0.01960787, 0.02388666, 0.02813051, 0.03656546, 0.05766406, 0.07871512, 0.1315974, 0.1844733, 0.317356, 0.4502569", \
            "0.0093629, 0.01161408, 0.01602368, 0.02029338, 0.02209415, 0.02380344, 0.02808079, 0.03232939, 0.04078171, 0.06191988, 0.0829887, 0.135898, 0.1887711, 0.3216845, 0.4546256", \
            "0.009575744, 0.01279715, 0.0192214, 0.02558779, 0.02834964, 0.03091651, 0.03670302, 0.04181085, 0.05068054, 0.07173253, 0.09277306, 0.1456621, 0.1985292, 0.3314494, 0.4643412", \
            "0.006882431, 0.01154016, 0.02077044, 0.02993334, 0.03393091, 0.03766305, 0.04614947, 0.05370016, 0.06692845, 0.09370957, 0.1155216, 0.1681203, 0.220896, 0.3536944, 0.4865797", \
            "0.002094695, 0.007876314, 0.01935579, 0.03075066, 0.03572498, 0.04036629, 0.05091641, 0.06032864, 0.07685642, 0.1106401, 0.1381526, 0.1940199, 0.2465252, 0.3790378, 0.5117801", \
            "-0.003419859, 0.00320517, 0.01643897, 0.02961868, 0.03537671, 0.04074321, 0.05296152, 0.06385069, 0.08297953, 0.1221912, 0.1543094, 0.2190976, 0.2725223, 0.4046208, 0.5371993", \
            "-0.01705133, -0.00906781, 0.007137334, 0.0234267, 0.03056389, 0.03723845, 0.05241642, 0.06597131, 0.08977486, 0.1386085, 0.1787398, 0.2603635, 0.3265969, 0.4631766, 0.5951698", \
            "-0.03145239, -0.0225286, -0.004134657, 0.01454534, 0.02276567, 0.03043276, 0.04797676, 0.06364093, 0.09119437, 0.1477133, 0.1942217, 0.289008, 0.3662671, 0.5218746, 0.6538629", \
            "-0.06512439, -0.05485865, -0.0330039, -0.01035374, -0.0003044223, 0.00913513, 0.03072376, 0.05007476, 0.08426701, 0.1545952, 0.2124762, 0.3304394, 0.4271234, 0.6232503, 0.7818995", \
            "-0.09947278, -0.08840924, -0.06421216, -0.03870044, -0.02728953, -0.01655582, 0.008165114, 0.03038666, 0.06972036, 0.1509605, 0.2179714, 0.3545747, 0.4664948, 0.6943078, 0.8796717" \
          );
        }
        rise_transition ("nldm_11x15") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0012574, 0.00316211, 0.00555709, 0.00675459, 0.00795208, 0.0109635, 0.013975, 0.0199979, 0.0351443, 0.0502908, 0.0883809, 0.126471, 0.22226, 0.31805" \
          );
          values ( \
            "0.007688461, 0.01112166, 0.01975062, 0.03058195, 0.03599297, 0.04141487, 0.05501522, 0.06862157, 0.09583151, 0.164264, 0.2327097, 0.4047538, 0.5768861, 1.00957, 1.442265", \
            "0.007690017, 0.0111209, 0.01975018, 0.0305852, 0.03599054, 0.04141092, 0.05501356, 0.06862221, 0.0958318, 0.1642896, 0.23269, 0.4048066, 0.5768739, 1.00962, 1.442412", \
            "0.01169649, 0.01384451, 0.02069149, 0.03058226, 0.03599268, 0.04140935, 0.05501428, 0.06862212, 0.09584278, 0.164283, 0.232707, 0.4047913, 0.5768365, 1.00955, 1.442229", \
            "0.01641717, 0.02055692, 0.02847823, 0.03623082, 0.04052465, 0.04501199, 0.05690275, 0.06944466, 0.09583532, 0.1642738, 0.2326851, 0.404788, 0.5768135, 1.009728, 1.442246", \
            "0.02403953, 0.02916267, 0.04023999, 0.05164373, 0.05664664, 0.06131621, 0.07152859, 0.08187392, 0.1041523, 0.1661294, 0.2326913, 0.4047939, 0.5768355, 1.009651, 1.442435", \
            "0.03238892, 0.03791889, 0.05031758, 0.06385039, 0.06994246, 0.07565592, 0.08875168, 0.1005001, 0.1210898, 0.1768619, 0.2381536, 0.4047668, 0.5768311, 1.009653, 1.442265", \
            "0.04053167, 0.04638458, 0.059539, 0.07425296, 0.08105242, 0.08747261, 0.1024223, 0.1158637, 0.1396651, 0.1923644, 0.2495627, 0.4076798, 0.5768165, 1.009612, 1.442509", \
            "0.05863019, 0.06485547, 0.07928088, 0.09557259, 0.1031741, 0.1105413, 0.1279694, 0.1440766, 0.173144, 0.2336986, 0.2857589, 0.4291923, 0.5859146, 1.0097, 1.442534", \
            "0.07660076, 0.08295553, 0.09820799, 0.1155806, 0.1236824, 0.1316191, 0.1504081, 0.1681403, 0.2006886, 0.2700307, 0.327672, 0.4619284, 0.6088727, 1.012949, 1.442412", \
            "0.1175601, 0.1234815, 0.1394645, 0.1585348, 0.1675529, 0.1763001, 0.1971528, 0.2169582, 0.2539342, 0.3362933, 0.4069884, 0.5534022, 0.685689, 1.054225, 1.455621", \
            "0.1591262, 0.1642549, 0.1799531, 0.1999246, 0.2095963, 0.2188151, 0.2413364, 0.2623736, 0.3021158, 0.392198, 0.4716718, 0.6396375, 0.7786997, 1.122617, 1.499928" \
          );
        }
        fall_transition ("nldm_11x15") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0012574, 0.00316211, 0.00555709, 0.00675459, 0.00795208, 0.0109635, 0.013975, 0.0199979, 0.0351443, 0.0502908, 0.0883809, 0.126471, 0.22226, 0.31805" \
          );
          values ( \
            "0.002986977, 0.004399807, 0.007958768, 0.01243755, 0.01467683, 0.01691215, 0.02254346, 0.02817299, 0.03943672, 0.0677567, 0.09606278, 0.1672677, 0.2384821, 0.4176031, 0.5966754", \
            "0.003888486, 0.004918355, 0.008027894, 0.01243751, 0.01467376, 0.01691511, 0.02254346, 0.0281703, 0.03942669, 0.06775315, 0.09607768, 0.1672956, 0.2384882, 0.4175991, 0.5966877", \
            "0.006350015, 0.007961739, 0.01113459, 0.01435307, 0.01616077, 0.01805562, 0.02307941, 0.02835949, 0.03943656, 0.06774148, 0.09607585, 0.1672911, 0.2385055, 0.4176103, 0.59662", \
            "0.01063558, 0.01295167, 0.01747527, 0.02196056, 0.02393131, 0.02576816, 0.02992541, 0.03400613, 0.04300568, 0.06848776, 0.09607576, 0.1672875, 0.2385011, 0.4176038, 0.5966956", \
            "0.01920994, 0.02249383, 0.02881779, 0.03504649, 0.03778533, 0.04034603, 0.04623068, 0.05152893, 0.06093216, 0.0815658, 0.1043334, 0.1687497, 0.2384999, 0.4176054, 0.5965202", \
            "0.02824748, 0.03225097, 0.04001756, 0.04762073, 0.05093772, 0.05403135, 0.06114302, 0.06755816, 0.07900107, 0.1028908, 0.1231816, 0.179724, 0.2432478, 0.4175974, 0.5967119", \
            "0.03697376, 0.04149266, 0.05040425, 0.05913136, 0.06292341, 0.06646051, 0.07454141, 0.08181034, 0.09479154, 0.1220348, 0.1448569, 0.1967932, 0.2551109, 0.4196427, 0.5967049", \
            "0.05614729, 0.06140641, 0.0722399, 0.0829984, 0.08768664, 0.09204982, 0.1019498, 0.1107968, 0.1264628, 0.1593537, 0.1871177, 0.2449867, 0.2957483, 0.4413832, 0.6042719", \
            "0.07503967, 0.08068099, 0.09282741, 0.1051927, 0.1105873, 0.1156305, 0.1270426, 0.137209, 0.1551187, 0.1924332, 0.2238982, 0.2898574, 0.3449666, 0.4773682, 0.6278105", \
            "0.1174769, 0.1233511, 0.1372275, 0.1521707, 0.1588054, 0.165015, 0.1791706, 0.1917885, 0.2139169, 0.2594251, 0.2973657, 0.3770362, 0.4441146, 0.583663, 0.7131381", \
            "0.1599777, 0.1656858, 0.1802851, 0.1968654, 0.2044024, 0.2114786, 0.2277441, 0.2423, 0.2679128, 0.3203259, 0.3636947, 0.4538996, 0.530036, 0.6892575, 0.8220701" \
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
      capacitance : 0.006640923077;
      rise_capacitance : 0.006641025641;
      fall_capacitance : 0.006640820513;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_rise ("receiver_cap_10") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.005816957265, 0.005916, 0.006095247863, 0.006369418803, 0.006742222222, 0.007055641026, 0.007224547009, 0.007353675214, 0.007572632479, 0.007731606838" \
          );
        }
        receiver_capacitance1_fall ("receiver_cap_10") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.005610837607, 0.005708854701, 0.005797162393, 0.005874786325, 0.005960957265, 0.006042615385, 0.00608565812, 0.006111282051, 0.006144239316, 0.006163094017" \
          );
        }
        receiver_capacitance2_rise ("receiver_cap_10") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.005975025641, 0.006260547009, 0.006453452991, 0.00673234188, 0.007352495726, 0.007874991453, 0.007742273504, 0.007606324786, 0.00737991453, 0.007217435897" \
          );
        }
        receiver_capacitance2_fall ("receiver_cap_10") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.005769196581, 0.005846974359, 0.005953452991, 0.006118547009, 0.00647157265, 0.007023299145, 0.007958803419, 0.008664888889, 0.008778615385, 0.00876557265" \
          );
        }
      }
    }
    pin ("X") {
      direction : "output";
      max_capacitance : 1.32126048;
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
            "0.0005, 0.0015411, 0.00474996, 0.0146403, 0.0298823, 0.0451242, 0.139081, 0.428676, 1.32126" \
          );
          values ( \
            "0.03431101, 0.03572662, 0.03953852, 0.04932075, 0.06277747, 0.07567764, 0.1528262, 0.3875755, 1.109676", \
            "0.03606347, 0.03747934, 0.04129109, 0.05106882, 0.06451555, 0.07741024, 0.1545738, 0.3893338, 1.111414", \
            "0.04025966, 0.04167486, 0.04548181, 0.05522238, 0.0686009, 0.08147186, 0.1586677, 0.3934946, 1.115535", \
            "0.04955768, 0.05100193, 0.05480846, 0.06439715, 0.07757211, 0.09031741, 0.1674599, 0.4024417, 1.124675", \
            "0.06089676, 0.06256581, 0.06696918, 0.07732668, 0.09067777, 0.1033587, 0.1801532, 0.4151885, 1.137536", \
            "0.07129522, 0.07309882, 0.07807574, 0.0901393, 0.1044541, 0.1172828, 0.1936043, 0.4283993, 1.150706", \
            "0.07450489, 0.07639162, 0.08164905, 0.09488088, 0.1106428, 0.1240452, 0.2003615, 0.4348269, 1.157063", \
            "0.07356208, 0.0755122, 0.08097561, 0.09494552, 0.1119891, 0.1261745, 0.2031244, 0.4373667, 1.159472", \
            "0.06367343, 0.06573034, 0.07155186, 0.0866278, 0.1056706, 0.12171, 0.2013102, 0.4363108, 1.158038", \
            "0.04793708, 0.05006372, 0.05615231, 0.07204996, 0.09241166, 0.1098759, 0.1931558, 0.4297021, 1.151627" \
          );
        }
        cell_fall ("nldm_10x9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0015411, 0.00474996, 0.0146403, 0.0298823, 0.0451242, 0.139081, 0.428676, 1.32126" \
          );
          values ( \
            "0.05722241, 0.05846717, 0.0617587, 0.06952086, 0.07861035, 0.08612849, 0.1228126, 0.2239028, 0.5335334", \
            "0.05853082, 0.05977105, 0.06305231, 0.07080502, 0.07989738, 0.08741714, 0.1241083, 0.2252061, 0.5348301", \
            "0.06231554, 0.06354962, 0.06681552, 0.0745362, 0.08360434, 0.09111605, 0.1278054, 0.2289109, 0.5385331", \
            "0.07240417, 0.07363687, 0.07689637, 0.0845833, 0.09361212, 0.101106, 0.1377949, 0.2389107, 0.5485116", \
            "0.09507814, 0.09637769, 0.09980776, 0.1077982, 0.1170529, 0.1246487, 0.1614665, 0.262557, 0.5721456", \
            "0.1296954, 0.1311712, 0.1350973, 0.1443181, 0.1549709, 0.1636495, 0.2031767, 0.3048191, 0.6140801", \
            "0.1598357, 0.1614113, 0.1656477, 0.1756789, 0.187308, 0.1967958, 0.2388602, 0.3413102, 0.6506469", \
            "0.1863647, 0.1880121, 0.1924754, 0.2031183, 0.2154911, 0.2255928, 0.2699435, 0.3731883, 0.6826314", \
            "0.2395848, 0.241347, 0.2462007, 0.2579547, 0.2717181, 0.2829766, 0.3321468, 0.4383234, 0.7475999", \
            "0.2874926, 0.2893401, 0.294492, 0.3071458, 0.3220735, 0.3343132, 0.3878823, 0.4983014, 0.8079814" \
          );
        }
        rise_transition ("nldm_10x9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0015411, 0.00474996, 0.0146403, 0.0298823, 0.0451242, 0.139081, 0.428676, 1.32126" \
          );
          values ( \
            "0.009753415, 0.0109357, 0.01434967, 0.02455257, 0.04087028, 0.05768116, 0.1635183, 0.4906362, 1.498749", \
            "0.009753189, 0.01093567, 0.01435078, 0.02455109, 0.04087193, 0.05769269, 0.1635105, 0.4906395, 1.49878", \
            "0.009752512, 0.01093586, 0.01435269, 0.02456503, 0.0408833, 0.05769955, 0.1635161, 0.4906442, 1.498609", \
            "0.01052569, 0.01166646, 0.01496182, 0.02491651, 0.04105523, 0.05778902, 0.1635132, 0.4906388, 1.498702", \
            "0.01316814, 0.01451118, 0.01803773, 0.02748033, 0.04270123, 0.05883523, 0.1636128, 0.490639, 1.498778", \
            "0.01698231, 0.01843427, 0.02267872, 0.03279929, 0.04680246, 0.06174177, 0.1643367, 0.490782, 1.498758", \
            "0.02084759, 0.02220282, 0.02651222, 0.037825, 0.05184871, 0.06595483, 0.1654675, 0.4911002, 1.49879", \
            "0.02448181, 0.02574742, 0.02994599, 0.04200151, 0.05666525, 0.07047508, 0.1673241, 0.4916366, 1.498898", \
            "0.03209768, 0.03322106, 0.03715502, 0.04977968, 0.0662856, 0.08042621, 0.1731041, 0.494013, 1.499052", \
            "0.03916266, 0.04019269, 0.04391991, 0.05658018, 0.07440537, 0.08953759, 0.180022, 0.4978417, 1.499992" \
          );
        }
        fall_transition ("nldm_10x9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.479036, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0015411, 0.00474996, 0.0146403, 0.0298823, 0.0451242, 0.139081, 0.428676, 1.32126" \
          );
          values ( \
            "0.0115741, 0.01241265, 0.0146674, 0.02017187, 0.02716058, 0.03359238, 0.07317524, 0.2051006, 0.6220452", \
            "0.01157407, 0.01241188, 0.01466784, 0.02016989, 0.0271636, 0.03359205, 0.07316864, 0.205101, 0.6220018", \
            "0.0115754, 0.01241256, 0.01466827, 0.0201779, 0.02717302, 0.03360441, 0.07318028, 0.2051097, 0.6219936", \
            "0.01157525, 0.01241463, 0.0146755, 0.02020895, 0.02722897, 0.03365782, 0.0731966, 0.2051042, 0.6219834", \
            "0.01386593, 0.01467708, 0.01688095, 0.02221688, 0.02888993, 0.03502059, 0.07364775, 0.2051841, 0.6219996", \
            "0.01933161, 0.02018683, 0.02258541, 0.02846078, 0.03558668, 0.04178265, 0.07826033, 0.2061645, 0.6219886", \
            "0.0235744, 0.02444373, 0.02695541, 0.03323001, 0.04081161, 0.04726348, 0.0827382, 0.2079789, 0.6223634", \
            "0.02718881, 0.02806481, 0.03063972, 0.03720042, 0.04512548, 0.05184191, 0.08699438, 0.2093355, 0.622872", \
            "0.03454725, 0.03542795, 0.03810739, 0.0451715, 0.05376823, 0.06101515, 0.09662788, 0.213485, 0.6239027", \
            "0.04129864, 0.04218033, 0.04492931, 0.05240982, 0.06160907, 0.06935279, 0.1063022, 0.2194612, 0.6252367" \
          );
        }
      }
    }
  }
}
