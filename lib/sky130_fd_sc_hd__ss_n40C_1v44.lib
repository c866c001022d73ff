/* brwire generated this library: brwire characterize --twin hd --corner ss_n40C_1v44 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hd__ss_n40C_1v44.md */
library ("sky130_fd_sc_hd__ss_n40C_1v44") {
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
  default_max_transition : 5.0;
  default_operating_conditions : "ss_n40C_1v44";
  voltage_map ( \
    "KAPWR", \
    1.44 \
  );
  voltage_map ( \
    "LOWLVPWR", \
    1.44 \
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
    1.44 \
  );
  voltage_map ( \
    "VPWR", \
    1.44 \
  );
  voltage_map ( \
    "VPWRIN", \
    1.44 \
  );
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  nom_process : 1.0;
  nom_temperature : -40.0;
  nom_voltage : 1.44;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  operating_conditions ("ss_n40C_1v44") {
    voltage : 1.44;
    process : 1.0;
    temperature : -40.0;
    tree_type : "balanced_tree";
  }
  lu_table_template ("nldm_10x8") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8" \
    );
  }
  lu_table_template ("nldm_17x13") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13" \
    );
  }
  lu_table_template ("receiver_cap_10") {
    variable_1 : "input_net_transition";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10" \
    );
  }
  lu_table_template ("receiver_cap_17") {
    variable_1 : "input_net_transition";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17" \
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
      capacitance : 0.003607805556;
      rise_capacitance : 0.003608291667;
      fall_capacitance : 0.003607319444;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_rise ("receiver_cap_17") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0662596, 0.0965349, 0.177754, 0.258974, 0.367918, 0.476861, 0.694748, 1.27927, 1.8638, 2.25582, 2.64785, 3.4319, 4.21595, 5" \
          );
          values ( \
            "0.003040902778, 0.002985625, 0.002966064815, 0.002960717593, 0.002958240741, 0.002954537037, 0.002952384259, 0.002950115741, 0.002949074074, 0.002948333333, 0.002951921296, 0.0029575, 0.002961481481, 0.002965486111, 0.002973356481, 0.002980231481, 0.002986134259" \
          );
        }
        receiver_capacitance1_fall ("receiver_cap_17") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0662596, 0.0965349, 0.177754, 0.258974, 0.367918, 0.476861, 0.694748, 1.27927, 1.8638, 2.25582, 2.64785, 3.4319, 4.21595, 5" \
          );
          values ( \
            "0.002858842593, 0.002862453704, 0.002876759259, 0.002885347222, 0.002889305556, 0.002894305556, 0.00289712963, 0.002899884259, 0.002901828704, 0.002904652778, 0.002908958333, 0.002911412037, 0.002912546296, 0.00291349537, 0.002914930556, 0.002916087963, 0.002916759259" \
          );
        }
        receiver_capacitance2_rise ("receiver_cap_17") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0662596, 0.0965349, 0.177754, 0.258974, 0.367918, 0.476861, 0.694748, 1.27927, 1.8638, 2.25582, 2.64785, 3.4319, 4.21595, 5" \
          );
          values ( \
            "0.002776921296, 0.002801782407, 0.002865949074, 0.002947824074, 0.00302724537, 0.00323337963, 0.003428402778, 0.003672638889, 0.003897615741, 0.004343981481, 0.004539375, 0.004527384259, 0.004520578704, 0.004514513889, 0.004503935185, 0.004495046296, 0.004487685185" \
          );
        }
        receiver_capacitance2_fall ("receiver_cap_17") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0662596, 0.0965349, 0.177754, 0.258974, 0.367918, 0.476861, 0.694748, 1.27927, 1.8638, 2.25582, 2.64785, 3.4319, 4.21595, 5" \
          );
          values ( \
            "0.002784837963, 0.002806643519, 0.002805185185, 0.002801087963, 0.002799722222, 0.002801828704, 0.002806759259, 0.002814606481, 0.002823078704, 0.002840555556, 0.002888680556, 0.00293625, 0.002967939815, 0.002999282407, 0.003061018519, 0.003121412037, 0.003180439815" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      max_capacitance : 0.3297679754;
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("nldm_17x13") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0662596, 0.0965349, 0.177754, 0.258974, 0.367918, 0.476861, 0.694748, 1.27927, 1.8638, 2.25582, 2.64785, 3.4319, 4.21595, 5" \
          );
          index_2 ( \
            "0.0005, 0.00126392, 0.00319497, 0.00563566, 0.00807635, 0.0111612, 0.014246, 0.0204157, 0.0360115, 0.0516074, 0.0910312, 0.130455, 0.329768" \
          );
          values ( \
            "0.03505226, 0.04629723, 0.06955122, 0.09759761, 0.1251982, 0.159881, 0.1944274, 0.2634537, 0.4375621, 0.6114739, 1.051171, 1.491101, 3.715354", \
            "0.03984162, 0.04978126, 0.07322474, 0.1016674, 0.1295328, 0.1644735, 0.1991977, 0.2683331, 0.4426449, 0.6167671, 1.056495, 1.496171, 3.721467", \
            "0.05331507, 0.06279155, 0.08584469, 0.114283, 0.1423385, 0.1774718, 0.2123943, 0.2818976, 0.4565639, 0.6308403, 1.070995, 1.510816, 3.73609", \
            "0.0725368, 0.08183057, 0.1045516, 0.1327576, 0.1607217, 0.1958778, 0.2308539, 0.300484, 0.4754616, 0.6500133, 1.090076, 1.530112, 3.753342", \
            "0.09207981, 0.1012677, 0.1238154, 0.1518754, 0.1797278, 0.214816, 0.2497618, 0.3193865, 0.4945999, 0.6691131, 1.109658, 1.549305, 3.77542", \
            "0.1446159, 0.1540334, 0.1762776, 0.2041145, 0.2318161, 0.2667279, 0.3015395, 0.3711051, 0.5462164, 0.720989, 1.161799, 1.602203, 3.828188", \
            "0.1935433, 0.2058389, 0.2291948, 0.2568554, 0.284459, 0.3192692, 0.3540124, 0.4234434, 0.5984425, 0.7731348, 1.213925, 1.654643, 3.880626", \
            "0.255353, 0.2709841, 0.2999053, 0.3279304, 0.3554084, 0.3901146, 0.4247956, 0.4940369, 0.6689752, 0.8435718, 1.284275, 1.724866, 3.95006", \
            "0.314281, 0.3330114, 0.3674579, 0.3991861, 0.4265554, 0.4611657, 0.4957549, 0.5649549, 0.7397073, 0.9143028, 1.35498, 1.795367, 4.022069", \
            "0.4263804, 0.4509191, 0.4955768, 0.5363125, 0.5686281, 0.6036433, 0.6380632, 0.7070708, 0.8815693, 1.056025, 1.496494, 1.937047, 4.162482", \
            "0.7048837, 0.7435944, 0.8127555, 0.8747369, 0.9233039, 0.9739397, 1.017002, 1.089568, 1.263326, 1.437465, 1.877439, 2.318021, 4.544647", \
            "0.9645337, 1.016446, 1.107948, 1.188985, 1.251958, 1.317373, 1.372551, 1.464499, 1.646087, 1.819665, 2.259422, 2.699562, 4.925573", \
            "1.131574, 1.19217, 1.298103, 1.39124, 1.463289, 1.537761, 1.600772, 1.705099, 1.902933, 2.076313, 2.515735, 2.955683, 5.181374", \
            "1.29438, 1.363438, 1.483584, 1.588446, 1.669189, 1.752567, 1.822707, 1.938839, 2.157919, 2.333199, 2.772133, 3.211927, 5.437893", \
            "1.609669, 1.69542, 1.843167, 1.970521, 2.068135, 2.168292, 2.25218, 2.390867, 2.65089, 2.846803, 3.28535, 3.724134, 5.949569", \
            "1.913688, 2.016103, 2.190693, 2.340263, 2.454015, 2.569977, 2.667389, 2.827179, 3.125396, 3.349487, 3.798753, 4.23734, 6.461546", \
            "2.208869, 2.328054, 2.529206, 2.699897, 2.829375, 2.961028, 3.070853, 3.250885, 3.586051, 3.836436, 4.312818, 4.750783, 6.974665" \
          );
        }
        cell_fall ("nldm_17x13") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0662596, 0.0965349, 0.177754, 0.258974, 0.367918, 0.476861, 0.694748, 1.27927, 1.8638, 2.25582, 2.64785, 3.4319, 4.21595, 5" \
          );
          index_2 ( \
            "0.0005, 0.00126392, 0.00319497, 0.00563566, 0.00807635, 0.0111612, 0.014246, 0.0204157, 0.0360115, 0.0516074, 0.0910312, 0.130455, 0.329768" \
          );
          values ( \
            "0.01035101, 0.01291541, 0.01786212, 0.02393877, 0.02996837, 0.03756922, 0.04515431, 0.0603334, 0.09866013, 0.1369763, 0.2337653, 0.3306568, 0.8201432", \
            "0.01482177, 0.01703408, 0.02206865, 0.02818701, 0.0342409, 0.04185628, 0.04945405, 0.06463273, 0.1029481, 0.1412817, 0.2381343, 0.3349777, 0.8245489", \
            "0.02535257, 0.02817949, 0.03349253, 0.03966827, 0.04574842, 0.05338133, 0.06100142, 0.07618346, 0.1145282, 0.152871, 0.2497094, 0.3465387, 0.8360861", \
            "0.03640027, 0.04048021, 0.04805768, 0.05520403, 0.06128407, 0.06892126, 0.07653453, 0.09174272, 0.130086, 0.1683792, 0.2652449, 0.3620438, 0.8515984", \
            "0.0458318, 0.05096578, 0.06049375, 0.06943209, 0.07667568, 0.08453992, 0.0921468, 0.107328, 0.145655, 0.1839739, 0.2808384, 0.3776176, 0.8671287", \
            "0.06724661, 0.07477724, 0.08870106, 0.1016491, 0.1120533, 0.1231678, 0.1328059, 0.1493381, 0.1875732, 0.225818, 0.3226378, 0.4194547, 0.9089685", \
            "0.08548819, 0.09514857, 0.1128658, 0.1292412, 0.1423139, 0.1562219, 0.1682659, 0.1887147, 0.2296185, 0.2678175, 0.3645014, 0.4612914, 0.9507822", \
            "0.1070014, 0.1193313, 0.1416947, 0.1621545, 0.1784466, 0.1956839, 0.2105155, 0.2356507, 0.2849224, 0.3242648, 0.4207924, 0.5174524, 1.006727", \
            "0.1262285, 0.1410911, 0.1678203, 0.1920807, 0.2112568, 0.2314968, 0.2488586, 0.278215, 0.3354788, 0.3801779, 0.477123, 0.5737167, 1.062913", \
            "0.1599842, 0.1797002, 0.214658, 0.2459141, 0.2704458, 0.2961483, 0.3181135, 0.3550856, 0.4264851, 0.4819881, 0.5902341, 0.6865585, 1.175114", \
            "0.2317457, 0.263746, 0.3192205, 0.3675485, 0.4048943, 0.443461, 0.4761062, 0.5304747, 0.6341353, 0.7135864, 0.8669059, 0.9855123, 1.477029", \
            "0.2870601, 0.3307993, 0.4056726, 0.469934, 0.5189936, 0.5692238, 0.611472, 0.6812021, 0.8128254, 0.9127912, 1.103975, 1.251517, 1.779964", \
            "0.318006, 0.3695149, 0.4570604, 0.5315997, 0.5882471, 0.6457968, 0.694032, 0.7734155, 0.9224237, 1.035311, 1.249774, 1.414341, 1.983452", \
            "0.345193, 0.4042072, 0.504216, 0.5888896, 0.6527979, 0.7177912, 0.771792, 0.8606408, 1.02626, 1.1511, 1.387908, 1.56863, 2.187139", \
            "0.3905035, 0.464412, 0.5888688, 0.6933473, 0.7714908, 0.8506159, 0.9159258, 1.022622, 1.220307, 1.367957, 1.645843, 1.857363, 2.573979", \
            "0.4263284, 0.5147943, 0.6630103, 0.7868258, 0.8792013, 0.9716395, 1.048198, 1.172042, 1.400263, 1.569132, 1.885685, 2.125186, 2.93327", \
            "0.4545164, 0.5573783, 0.7290551, 0.8717703, 0.9778646, 1.083548, 1.170711, 1.311606, 1.568801, 1.758737, 2.112361, 2.378117, 3.271138" \
          );
        }
        rise_transition ("nldm_17x13") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0662596, 0.0965349, 0.177754, 0.258974, 0.367918, 0.476861, 0.694748, 1.27927, 1.8638, 2.25582, 2.64785, 3.4319, 4.21595, 5" \
          );
          index_2 ( \
            "0.0005, 0.00126392, 0.00319497, 0.00563566, 0.00807635, 0.0111612, 0.014246, 0.0204157, 0.0360115, 0.0516074, 0.0910312, 0.130455, 0.329768" \
          );
          values ( \
            "0.02431078, 0.03585537, 0.06503369, 0.1019016, 0.1387706, 0.1853675, 0.2319671, 0.3251699, 0.56075, 0.7963324, 1.391966, 1.98758, 4.999555", \
            "0.02430894, 0.03585293, 0.06503054, 0.1019046, 0.1387684, 0.1853725, 0.2319727, 0.3251671, 0.5607539, 0.7963032, 1.391972, 1.98787, 5.000195", \
            "0.02431067, 0.03584768, 0.06502851, 0.1019047, 0.1387718, 0.1853755, 0.2319804, 0.3251731, 0.5608093, 0.7963817, 1.391963, 1.987957, 5.000136", \
            "0.02431053, 0.03585326, 0.06502892, 0.1019054, 0.1387663, 0.1853771, 0.2319747, 0.3251749, 0.5607645, 0.7963095, 1.392043, 1.987871, 4.999911", \
            "0.02431326, 0.03585502, 0.06503279, 0.1019048, 0.1387705, 0.1853767, 0.2319795, 0.3251499, 0.5607395, 0.7964232, 1.391975, 1.987734, 5.000203", \
            "0.02965914, 0.03871384, 0.06524289, 0.1019062, 0.1387618, 0.1853673, 0.2319664, 0.3251657, 0.5607621, 0.7963285, 1.391957, 1.987871, 5.000287", \
            "0.03867848, 0.04616392, 0.06898602, 0.1025783, 0.1387762, 0.1853693, 0.2319681, 0.3251677, 0.5608082, 0.7964313, 1.39204, 1.987891, 5.000941", \
            "0.04986154, 0.05900312, 0.07826477, 0.1078337, 0.1408909, 0.1854926, 0.2319884, 0.3251882, 0.5607368, 0.7963458, 1.391991, 1.987853, 5.000755", \
            "0.06052581, 0.07102541, 0.09070516, 0.1164882, 0.1466404, 0.1883821, 0.2326446, 0.3251717, 0.560733, 0.7963181, 1.391904, 1.987808, 4.999762", \
            "0.08092016, 0.09391848, 0.117995, 0.1405771, 0.1653344, 0.2015568, 0.2411768, 0.3271703, 0.5607879, 0.796351, 1.391911, 1.987643, 4.999858", \
            "0.1328462, 0.1508686, 0.1839817, 0.2146195, 0.2390996, 0.2656103, 0.2944473, 0.3626975, 0.5680613, 0.7964256, 1.392053, 1.987483, 5.000065", \
            "0.183362, 0.2052408, 0.2454822, 0.2824155, 0.3122144, 0.3437127, 0.3709317, 0.4246366, 0.6012741, 0.809537, 1.392019, 1.987507, 5.000821", \
            "0.2171238, 0.2410648, 0.2852287, 0.3259493, 0.3586204, 0.3931627, 0.4235548, 0.4755208, 0.6339313, 0.8292396, 1.392222, 1.987559, 4.999633", \
            "0.2508059, 0.2766878, 0.3242939, 0.368299, 0.4035115, 0.4412978, 0.4739408, 0.5296731, 0.6733411, 0.8561172, 1.396681, 1.987715, 4.99997", \
            "0.3184499, 0.347497, 0.4010284, 0.4505495, 0.4906832, 0.5335195, 0.5704812, 0.6341436, 0.766637, 0.9256248, 1.424225, 1.98963, 4.999545", \
            "0.3865715, 0.4182911, 0.4766743, 0.5310042, 0.5750908, 0.62198, 0.6634211, 0.7338808, 0.8739718, 1.011291, 1.469386, 2.007667, 4.999525", \
            "0.4551837, 0.4890482, 0.5513435, 0.6100691, 0.6572843, 0.7087046, 0.7529161, 0.8295952, 0.9823106, 1.109493, 1.530363, 2.039592, 4.999598" \
          );
        }
        fall_transition ("nldm_17x13") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0662596, 0.0965349, 0.177754, 0.258974, 0.367918, 0.476861, 0.694748, 1.27927, 1.8638, 2.25582, 2.64785, 3.4319, 4.21595, 5" \
          );
          index_2 ( \
            "0.0005, 0.00126392, 0.00319497, 0.00563566, 0.00807635, 0.0111612, 0.014246, 0.0204157, 0.0360115, 0.0516074, 0.0910312, 0.130455, 0.329768" \
          );
          values ( \
            "0.005231129, 0.007677437, 0.01386922, 0.02169648, 0.0295207, 0.03941508, 0.04930923, 0.06908427, 0.1191022, 0.1691139, 0.2955573, 0.4219697, 1.061156", \
            "0.005231162, 0.007677986, 0.01386976, 0.02169455, 0.02952382, 0.03941074, 0.04930641, 0.06908651, 0.119117, 0.1691066, 0.2955407, 0.4219542, 1.061087", \
            "0.007536799, 0.00926689, 0.01441814, 0.02174802, 0.02952382, 0.03941571, 0.04930361, 0.06909921, 0.1191097, 0.1691149, 0.2955081, 0.421979, 1.061152", \
            "0.01117309, 0.01362183, 0.01851793, 0.02438716, 0.03102122, 0.0400161, 0.04944106, 0.06909308, 0.1190985, 0.1691364, 0.2955541, 0.4219854, 1.061075", \
            "0.01448138, 0.0174588, 0.02338087, 0.02913966, 0.0347829, 0.04275324, 0.05132128, 0.06959994, 0.119117, 0.1691306, 0.2955402, 0.4219773, 1.061156", \
            "0.02263863, 0.02677527, 0.03477162, 0.04252714, 0.04893356, 0.05590341, 0.06245125, 0.07738883, 0.1210942, 0.1692268, 0.2955471, 0.4219669, 1.061161", \
            "0.03026553, 0.03535367, 0.04505774, 0.05434437, 0.06198124, 0.07025111, 0.07756092, 0.09045496, 0.1286941, 0.172726, 0.29557, 0.4219614, 1.061108", \
            "0.04018463, 0.04630007, 0.05792045, 0.06892095, 0.07798209, 0.08773631, 0.09631222, 0.1111317, 0.1444591, 0.1835899, 0.2975819, 0.4219572, 1.06115", \
            "0.04983834, 0.05691723, 0.0701268, 0.08270409, 0.09289864, 0.1038662, 0.1135886, 0.1302534, 0.1642363, 0.1988298, 0.3045931, 0.4231824, 1.061087", \
            "0.06887125, 0.07758816, 0.09364299, 0.1085755, 0.1208444, 0.1340091, 0.145466, 0.1655305, 0.2057129, 0.2382452, 0.3289917, 0.4364856, 1.061169", \
            "0.1189593, 0.1313177, 0.1532442, 0.1733931, 0.1895394, 0.2070886, 0.2223582, 0.2487188, 0.3021058, 0.3450565, 0.4324298, 0.5148268, 1.068089", \
            "0.1682766, 0.1838612, 0.2106471, 0.2347728, 0.2539142, 0.2748022, 0.2927607, 0.3241133, 0.387647, 0.4387516, 0.5426642, 0.6266044, 1.110528", \
            "0.2012461, 0.2185078, 0.2483653, 0.275017, 0.296038, 0.3184473, 0.3380905, 0.3723472, 0.4413154, 0.4977274, 0.6110064, 0.7021306, 1.155157", \
            "0.23381, 0.2532687, 0.2859217, 0.3145529, 0.3373602, 0.3616188, 0.3825965, 0.4194135, 0.493371, 0.5536548, 0.6760707, 0.7746646, 1.208521", \
            "0.2984306, 0.3216997, 0.359965, 0.3928302, 0.4181898, 0.4457598, 0.4694057, 0.510277, 0.5937485, 0.6614673, 0.7989964, 0.9103882, 1.336761", \
            "0.3621568, 0.3893428, 0.4330383, 0.4694071, 0.4982172, 0.5279917, 0.5541352, 0.598571, 0.6899425, 0.7638324, 0.9150067, 1.037105, 1.487147", \
            "0.4253662, 0.456122, 0.5053449, 0.5455733, 0.5768526, 0.6088585, 0.6371298, 0.6855469, 0.7832866, 0.8630173, 1.026231, 1.158732, 1.645358" \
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
      capacitance : 0.005411635417;
      rise_capacitance : 0.005411895833;
      fall_capacitance : 0.005411375;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_rise ("receiver_cap_10") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0965349, 0.258974, 0.694748, 0.987009, 1.27927, 1.8638, 5" \
          );
          values ( \
            "0.00457162037, 0.004489699074, 0.004458587963, 0.004444143519, 0.004434259259, 0.004427662037, 0.004428680556, 0.00443150463, 0.004438912037, 0.004477800926" \
          );
        }
        receiver_capacitance1_fall ("receiver_cap_10") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0965349, 0.258974, 0.694748, 0.987009, 1.27927, 1.8638, 5" \
          );
          values ( \
            "0.004303078704, 0.004306736111, 0.004325532407, 0.004341643519, 0.004351597222, 0.00436125, 0.004364537037, 0.004366527778, 0.004369907407, 0.004377337963" \
          );
        }
        receiver_capacitance2_rise ("receiver_cap_10") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0965349, 0.258974, 0.694748, 0.987009, 1.27927, 1.8638, 5" \
          );
          values ( \
            "0.004166180556, 0.004199166667, 0.004287476852, 0.004518148148, 0.005127430556, 0.006506736111, 0.006720162037, 0.006726041667, 0.006785, 0.006732569444" \
          );
        }
        receiver_capacitance2_fall ("receiver_cap_10") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0965349, 0.258974, 0.694748, 0.987009, 1.27927, 1.8638, 5" \
          );
          values ( \
            "0.004175925926, 0.004210416667, 0.00421224537, 0.004206412037, 0.004215277778, 0.004256759259, 0.004286689815, 0.004316481481, 0.004376296296, 0.004695162037" \
          );
        }
      }
    }
    pin ("X") {
      direction : "output";
      max_capacitance : 1.317571359;
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("nldm_10x8") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0965349, 0.258974, 0.694748, 0.987009, 1.27927, 1.8638, 5" \
          );
          index_2 ( \
            "0.0005, 0.00154048, 0.00474616, 0.0146227, 0.0450521, 0.138804, 0.427649, 1.31757" \
          );
          values ( \
            "0.08172653, 0.08565237, 0.09650974, 0.1268439, 0.214756, 0.4779206, 1.283889, 3.767375", \
            "0.0860002, 0.08992354, 0.1007913, 0.1311099, 0.2191006, 0.4822734, 1.287969, 3.771615", \
            "0.09751057, 0.1014357, 0.1122955, 0.142531, 0.2304567, 0.4938885, 1.299852, 3.781311", \
            "0.1285313, 0.1323815, 0.1430621, 0.1729693, 0.2605389, 0.5243824, 1.330976, 3.81378", \
            "0.2065563, 0.2104814, 0.221321, 0.2511228, 0.3383497, 0.6023655, 1.409268, 3.893819", \
            "0.3641707, 0.3684803, 0.3800874, 0.4107658, 0.4982061, 0.7617674, 1.569007, 4.052254", \
            "0.452108, 0.4566545, 0.4687457, 0.4999573, 0.5874025, 0.8511094, 1.65791, 4.142813", \
            "0.5323726, 0.5371435, 0.5497074, 0.5815171, 0.6690499, 0.932628, 1.739614, 4.223586", \
            "0.6774944, 0.6827867, 0.6964058, 0.7295028, 0.8173658, 1.080417, 1.887218, 4.372237", \
            "1.282699, 1.291105, 1.311785, 1.355644, 1.449233, 1.710248, 2.515191, 4.996758" \
          );
        }
        cell_fall ("nldm_10x8") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0965349, 0.258974, 0.694748, 0.987009, 1.27927, 1.8638, 5" \
          );
          index_2 ( \
            "0.0005, 0.00154048, 0.00474616, 0.0146227, 0.0450521, 0.138804, 0.427649, 1.31757" \
          );
          values ( \
            "0.1874341, 0.1903855, 0.1978038, 0.2137281, 0.2450817, 0.3128059, 0.4929133, 1.039365", \
            "0.1918385, 0.1947956, 0.2022319, 0.2181932, 0.2495913, 0.3173301, 0.497438, 1.043906", \
            "0.2047887, 0.2077365, 0.2151484, 0.2311013, 0.2625223, 0.3302734, 0.5103755, 1.057019", \
            "0.2422792, 0.2452191, 0.2526049, 0.2684991, 0.2998798, 0.3676282, 0.5476979, 1.094266", \
            "0.3468208, 0.3497541, 0.3571205, 0.372951, 0.4043126, 0.4721202, 0.6522124, 1.1987", \
            "0.6310725, 0.6339849, 0.6412986, 0.6570832, 0.6884945, 0.7564651, 0.9367013, 1.483394", \
            "0.821307, 0.8243233, 0.8318119, 0.8478102, 0.8794313, 0.9475187, 1.127795, 1.674504", \
            "1.00412, 1.007472, 1.015786, 1.033316, 1.066673, 1.135488, 1.315761, 1.862397", \
            "1.350301, 1.354263, 1.36403, 1.384404, 1.422213, 1.495067, 1.67617, 2.222045", \
            "3.000087, 3.006733, 3.022796, 3.055123, 3.112317, 3.209899, 3.40236, 3.946929" \
          );
        }
        rise_transition ("nldm_10x8") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0965349, 0.258974, 0.694748, 0.987009, 1.27927, 1.8638, 5" \
          );
          index_2 ( \
            "0.0005, 0.00154048, 0.00474616, 0.0146227, 0.0450521, 0.138804, 0.427649, 1.31757" \
          );
          values ( \
            "0.02366473, 0.0274918, 0.03934401, 0.07625898, 0.1909832, 0.5450185, 1.635797, 4.998398", \
            "0.02366624, 0.02749258, 0.03934181, 0.07626541, 0.1909706, 0.5450211, 1.635997, 4.998334", \
            "0.02366755, 0.02749286, 0.03934642, 0.07626674, 0.1909811, 0.5450024, 1.635849, 4.99893", \
            "0.02367661, 0.02750239, 0.03936381, 0.07626943, 0.1909685, 0.5450215, 1.635821, 4.999323", \
            "0.02485578, 0.0285878, 0.04014868, 0.07656299, 0.1909901, 0.5450173, 1.636049, 4.998725", \
            "0.02964656, 0.03325227, 0.04445834, 0.07985451, 0.1929629, 0.5454696, 1.635939, 4.999099", \
            "0.03288814, 0.03637275, 0.04728023, 0.08190848, 0.1939994, 0.5462791, 1.636093, 4.998241", \
            "0.03627186, 0.03963008, 0.05021742, 0.08405851, 0.1950718, 0.5471291, 1.636334, 4.999173", \
            "0.04348741, 0.04662244, 0.05653616, 0.0887625, 0.1973362, 0.5484497, 1.637175, 4.998554", \
            "0.0840275, 0.08735525, 0.09694918, 0.1231362, 0.2150371, 0.5544772, 1.641104, 4.999326" \
          );
        }
        fall_transition ("nldm_10x8") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0965349, 0.258974, 0.694748, 0.987009, 1.27927, 1.8638, 5" \
          );
          index_2 ( \
            "0.0005, 0.00154048, 0.00474616, 0.0146227, 0.0450521, 0.138804, 0.427649, 1.31757" \
          );
          values ( \
            "0.02901286, 0.03014135, 0.0334594, 0.04249486, 0.06604453, 0.1342583, 0.3571491, 1.068895", \
            "0.02901445, 0.03014763, 0.03345931, 0.04249187, 0.06602872, 0.1342454, 0.3571449, 1.068895", \
            "0.02901173, 0.03014803, 0.03346211, 0.0424903, 0.06601969, 0.1342411, 0.3571544, 1.068791", \
            "0.02901385, 0.03014513, 0.03345746, 0.04249187, 0.06602935, 0.1342345, 0.3571539, 1.068892", \
            "0.02901494, 0.03014814, 0.03347458, 0.04256879, 0.06610408, 0.1342596, 0.3571605, 1.068911", \
            "0.02908794, 0.03024962, 0.03366205, 0.04285722, 0.06632994, 0.1343062, 0.3571333, 1.068824", \
            "0.03132767, 0.03231772, 0.03536938, 0.04400903, 0.06695448, 0.1345397, 0.3571811, 1.068822", \
            "0.03678355, 0.03779359, 0.04085012, 0.04927117, 0.07076144, 0.1359984, 0.35733, 1.068843", \
            "0.04693154, 0.04799109, 0.05121663, 0.0601128, 0.08156966, 0.1433343, 0.3590337, 1.068924", \
            "0.09466766, 0.09589197, 0.09958403, 0.1100372, 0.1350181, 0.1909188, 0.3793955, 1.072842" \
          );
        }
      }
    }
  }
}
