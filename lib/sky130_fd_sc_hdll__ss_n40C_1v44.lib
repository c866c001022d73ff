/* brwire generated this library: brwire characterize --twin hdll --corner ss_n40C_1v44 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hdll__ss_n40C_1v44.md */
library ("sky130_fd_sc_hdll__ss_n40C_1v44") {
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
    "VPWR", \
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
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  nom_process : 1.0;
  nom_temperature : -40.0;
  nom_voltage : 1.44;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 0.75;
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
  lu_table_template ("nldm_16x12") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12" \
    );
  }
  lu_table_template ("receiver_cap_10") {
    variable_1 : "input_net_transition";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10" \
    );
  }
  lu_table_template ("receiver_cap_16") {
    variable_1 : "input_net_transition";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16" \
    );
  }
  cell ("sky130_fd_sc_hdll__inv_2") {
    area : 5.0048;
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
      capacitance : 0.003926690972;
      rise_capacitance : 0.003927319444;
      fall_capacitance : 0.0039260625;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_rise ("receiver_cap_16") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0662596, 0.0965349, 0.177754, 0.258974, 0.476861, 0.694748, 0.987009, 1.27927, 1.8638, 2.64785, 3.4319, 4.21595, 5" \
          );
          values ( \
            "0.003553055556, 0.003464143519, 0.003435671296, 0.003432569444, 0.003434328704, 0.003439189815, 0.003442268519, 0.003445092593, 0.003446273148, 0.003448148148, 0.00345, 0.003454212963, 0.003460115741, 0.003465324074, 0.003470138889, 0.003474814815" \
          );
        }
        receiver_capacitance1_fall ("receiver_cap_16") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0662596, 0.0965349, 0.177754, 0.258974, 0.476861, 0.694748, 0.987009, 1.27927, 1.8638, 2.64785, 3.4319, 4.21595, 5" \
          );
          values ( \
            "0.002980810185, 0.00297962963, 0.002990416667, 0.002998865741, 0.003003217593, 0.003008541667, 0.003011342593, 0.00301587963, 0.003018773148, 0.003021435185, 0.00302337963, 0.003026134259, 0.003028587963, 0.003030324074, 0.003031666667, 0.003032662037" \
          );
        }
        receiver_capacitance2_rise ("receiver_cap_16") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0662596, 0.0965349, 0.177754, 0.258974, 0.476861, 0.694748, 0.987009, 1.27927, 1.8638, 2.64785, 3.4319, 4.21595, 5" \
          );
          values ( \
            "0.003048680556, 0.003039490741, 0.003066388889, 0.003108240741, 0.003150208333, 0.00326162037, 0.003374398148, 0.003668703704, 0.003940601852, 0.004270949074, 0.004590439815, 0.004691921296, 0.004680972222, 0.004671643519, 0.004663981481, 0.004657685185" \
          );
        }
        receiver_capacitance2_fall ("receiver_cap_16") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0662596, 0.0965349, 0.177754, 0.258974, 0.476861, 0.694748, 0.987009, 1.27927, 1.8638, 2.64785, 3.4319, 4.21595, 5" \
          );
          values ( \
            "0.003096180556, 0.003156851852, 0.003174722222, 0.003177546296, 0.003179375, 0.003187453704, 0.00319775463, 0.003228217593, 0.003259861111, 0.003302222222, 0.003344490741, 0.003428310185, 0.003538564815, 0.00364587963, 0.003750023148, 0.00385099537" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      max_capacitance : 0.3031457803;
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("nldm_16x12") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0662596, 0.0965349, 0.177754, 0.258974, 0.476861, 0.694748, 0.987009, 1.27927, 1.8638, 2.64785, 3.4319, 4.21595, 5" \
          );
          index_2 ( \
            "0.0005, 0.00124881, 0.00311905, 0.00545462, 0.00779019, 0.0136235, 0.0194569, 0.0340264, 0.0485959, 0.084985, 0.121374, 0.303146" \
          );
          values ( \
            "0.02941934, 0.03994441, 0.05865668, 0.08084215, 0.1027198, 0.1570557, 0.2112266, 0.3463254, 0.4813479, 0.8183632, 1.1557, 2.840061", \
            "0.03382009, 0.04252501, 0.06139988, 0.08389771, 0.1059858, 0.1605593, 0.2148153, 0.3500404, 0.4850856, 0.8223007, 1.159531, 2.843819", \
            "0.04368767, 0.05157713, 0.07029931, 0.09296218, 0.1152479, 0.1701564, 0.2246358, 0.3601766, 0.4953892, 0.8327554, 1.169736, 2.85518", \
            "0.05738481, 0.0650806, 0.08353289, 0.1060876, 0.1283727, 0.183441, 0.2380904, 0.37386, 0.5092066, 0.8465851, 1.183964, 2.869031", \
            "0.07138053, 0.07896876, 0.09725926, 0.1196947, 0.1419341, 0.1970032, 0.2517193, 0.3876115, 0.522951, 0.8605254, 1.198012, 2.882797", \
            "0.1091165, 0.1167952, 0.1348222, 0.1570561, 0.1791556, 0.2340765, 0.2887691, 0.4247937, 0.5603244, 0.8982602, 1.235653, 2.921806", \
            "0.1436119, 0.1537846, 0.1727756, 0.1948763, 0.2168757, 0.2716598, 0.3262405, 0.4622304, 0.5978697, 0.9358918, 1.273515, 2.959245", \
            "0.2269784, 0.24249, 0.2708812, 0.2969809, 0.3188929, 0.3733598, 0.4277771, 0.5635034, 0.6991747, 1.037129, 1.374783, 3.060952", \
            "0.3029086, 0.3231662, 0.3599936, 0.3935691, 0.4203213, 0.4755964, 0.5298787, 0.6653844, 0.8009261, 1.139001, 1.476517, 3.163599", \
            "0.398, 0.4241406, 0.4712672, 0.5139418, 0.5477329, 0.6128778, 0.667163, 0.8024323, 0.937825, 1.275556, 1.613251, 3.30007", \
            "0.4879381, 0.5196245, 0.5763972, 0.6273849, 0.6677157, 0.7450534, 0.8046643, 0.9397252, 1.074942, 1.412679, 1.750458, 3.437342", \
            "0.6574206, 0.6995272, 0.7743127, 0.8408393, 0.8929584, 0.9924919, 1.068798, 1.214716, 1.349553, 1.686862, 2.024395, 3.711266", \
            "0.8700842, 0.9254654, 1.022755, 1.108327, 1.175079, 1.301719, 1.398252, 1.578802, 1.718585, 2.055518, 2.392813, 4.078974", \
            "1.071073, 1.139359, 1.25806, 1.361711, 1.442076, 1.593609, 1.708707, 1.923111, 2.085473, 2.424365, 2.761179, 4.446248", \
            "1.263369, 1.344286, 1.48386, 1.604724, 1.698114, 1.873161, 2.005904, 2.252019, 2.437723, 2.793491, 3.130187, 4.815355", \
            "1.448824, 1.542252, 1.702143, 1.839901, 1.945568, 2.143342, 2.292562, 2.568972, 2.776518, 3.162748, 3.499177, 5.183719" \
          );
        }
        cell_fall ("nldm_16x12") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0662596, 0.0965349, 0.177754, 0.258974, 0.476861, 0.694748, 0.987009, 1.27927, 1.8638, 2.64785, 3.4319, 4.21595, 5" \
          );
          index_2 ( \
            "0.0005, 0.00124881, 0.00311905, 0.00545462, 0.00779019, 0.0136235, 0.0194569, 0.0340264, 0.0485959, 0.084985, 0.121374, 0.303146" \
          );
          values ( \
            "0.01041184, 0.01370655, 0.0192759, 0.02570243, 0.03206914, 0.04789131, 0.06366336, 0.1030799, 0.1424731, 0.2408377, 0.3391799, 0.8304934", \
            "0.01432749, 0.01697803, 0.02245705, 0.02894963, 0.03534183, 0.05120065, 0.06700252, 0.1064195, 0.145788, 0.2441865, 0.3425396, 0.8338668", \
            "0.02303017, 0.02549887, 0.03111548, 0.03771488, 0.04417112, 0.06009375, 0.07591657, 0.1153566, 0.1547674, 0.2531498, 0.3515255, 0.8427945", \
            "0.03319034, 0.03663739, 0.04294676, 0.04959346, 0.05608567, 0.07206889, 0.08792703, 0.1274088, 0.1668097, 0.2651982, 0.3635598, 0.8546888", \
            "0.04194227, 0.04624928, 0.05420097, 0.06157472, 0.06807748, 0.08407536, 0.09995394, 0.1394523, 0.1788741, 0.2772627, 0.3756608, 0.8668429", \
            "0.06219715, 0.06842984, 0.07994716, 0.09060922, 0.09923438, 0.1164668, 0.1323338, 0.1718184, 0.2112577, 0.3096601, 0.4080051, 0.8993634", \
            "0.07987412, 0.08778866, 0.1023156, 0.1157308, 0.1265452, 0.1478676, 0.1648631, 0.2042892, 0.2437041, 0.3420724, 0.4404566, 0.9315332", \
            "0.1207617, 0.1327119, 0.1543007, 0.1739411, 0.189698, 0.220426, 0.2446118, 0.291611, 0.331039, 0.429243, 0.5275442, 1.018706", \
            "0.1561206, 0.1717736, 0.1997222, 0.2248544, 0.2448387, 0.2835417, 0.3139097, 0.3723322, 0.4181332, 0.5166443, 0.6148041, 1.105781", \
            "0.198287, 0.2186994, 0.2546382, 0.2865585, 0.3117025, 0.3600375, 0.3976158, 0.4696674, 0.5257036, 0.6342151, 0.7321249, 1.222604", \
            "0.2362954, 0.261267, 0.3048749, 0.3431973, 0.3731279, 0.430389, 0.4745798, 0.5589228, 0.6242236, 0.7493807, 0.849692, 1.339656", \
            "0.3036739, 0.3375659, 0.3958559, 0.446265, 0.4852822, 0.5590197, 0.6152761, 0.721798, 0.803544, 0.9594508, 1.080329, 1.574033", \
            "0.3815963, 0.4269422, 0.5042717, 0.5701642, 0.6205718, 0.7148282, 0.7861411, 0.9191483, 1.020718, 1.212751, 1.36092, 1.889281", \
            "0.4495296, 0.5061097, 0.6018021, 0.682667, 0.7440355, 0.8577276, 0.9429219, 1.100921, 1.220417, 1.445116, 1.617703, 2.20496", \
            "0.5100887, 0.5776607, 0.6913563, 0.7867793, 0.8588181, 0.9913313, 1.089703, 1.271399, 1.40795, 1.663015, 1.85842, 2.516958", \
            "0.5648081, 0.6432705, 0.7745526, 0.8842407, 0.9668247, 1.117279, 1.22901, 1.43321, 1.585864, 1.870248, 2.086411, 2.813195" \
          );
        }
        rise_transition ("nldm_16x12") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0662596, 0.0965349, 0.177754, 0.258974, 0.476861, 0.694748, 0.987009, 1.27927, 1.8638, 2.64785, 3.4319, 4.21595, 5" \
          );
          index_2 ( \
            "0.0005, 0.00124881, 0.00311905, 0.00545462, 0.00779019, 0.0136235, 0.0194569, 0.0340264, 0.0485959, 0.084985, 0.121374, 0.303146" \
          );
          values ( \
            "0.02696972, 0.03927061333, 0.07000073333, 0.1083829733, 0.1467778667, 0.2425826667, 0.3384430667, 0.5777897333, 0.8171366667, 1.414913333, 2.012729333, 4.999829333", \
            "0.02696421333, 0.03927858667, 0.07002058667, 0.1083720133, 0.1467616, 0.242612, 0.338376, 0.5777130667, 0.8171225333, 1.414894667, 2.012736, 4.999805333", \
            "0.02696945333, 0.03927784, 0.07001904, 0.10837236, 0.1467774667, 0.2425765333, 0.3383854667, 0.5777334667, 0.817046, 1.414748, 2.012569333, 4.999969333", \
            "0.02696993333, 0.03927882667, 0.07001264, 0.1083864533, 0.1467832, 0.2425941333, 0.3383844, 0.5777770667, 0.8171109333, 1.414926667, 2.012478667, 4.999705333", \
            "0.02696766667, 0.03926858667, 0.07001245333, 0.1083842267, 0.1467690667, 0.2426156, 0.3384438667, 0.5777862667, 0.8171029333, 1.414922667, 2.012709333, 4.999702667", \
            "0.03243108, 0.04214778667, 0.07010869333, 0.10838912, 0.1467413333, 0.242618, 0.3384442667, 0.5777809333, 0.8170786667, 1.414934667, 2.012462667, 4.999734667", \
            "0.04242053333, 0.05050933333, 0.07443837333, 0.1091792667, 0.1467852, 0.2426062667, 0.3383894667, 0.5777158667, 0.8171156, 1.414918667, 2.012518667, 4.999710667", \
            "0.06554038667, 0.07750086667, 0.09949898667, 0.12575392, 0.1565749333, 0.2437309333, 0.3383977333, 0.5777468, 0.8171018667, 1.414916, 2.012578667, 4.999897333", \
            "0.08689128, 0.1017067733, 0.12898612, 0.1538910667, 0.1789092, 0.2550461333, 0.3416836, 0.5777424, 0.8170526667, 1.414752, 2.012572, 4.999705333", \
            "0.1140415333, 0.13208108, 0.1652873333, 0.1955145333, 0.2195861333, 0.2823366667, 0.3590414667, 0.57901, 0.8171190667, 1.414913333, 2.012550667, 4.999670667", \
            "0.1401594667, 0.1610937333, 0.1993621333, 0.2340154667, 0.2619172, 0.3192893333, 0.3866365333, 0.5895374667, 0.8178308, 1.414938667, 2.012858667, 4.999830667", \
            "0.1910408, 0.2168216, 0.263716, 0.3062644, 0.3400689333, 0.4065090667, 0.4609330667, 0.6328657333, 0.8381218667, 1.41496, 2.012645333, 4.999073333", \
            "0.2578126667, 0.2886464, 0.3451725333, 0.396348, 0.4372684, 0.5168257333, 0.5797549333, 0.7216488, 0.8992044, 1.426912, 2.012846667, 4.999146667", \
            "0.3240358667, 0.3592194667, 0.4234570667, 0.4820173333, 0.5287902667, 0.6199081333, 0.6918956, 0.8336038667, 0.9848912, 1.466736, 2.020585333, 4.999710667", \
            "0.3901293333, 0.4290850667, 0.4999029333, 0.5647648, 0.6165217333, 0.7185444, 0.7983345333, 0.9550052, 1.089126667, 1.527261333, 2.049410667, 4.999262667", \
            "0.4562644, 0.4982844, 0.5750608, 0.6454269333, 0.7021226667, 0.8132581333, 0.9008789333, 1.0716108, 1.2072664, 1.604653333, 2.095796, 5.000033333" \
          );
        }
        fall_transition ("nldm_16x12") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0662596, 0.0965349, 0.177754, 0.258974, 0.476861, 0.694748, 0.987009, 1.27927, 1.8638, 2.64785, 3.4319, 4.21595, 5" \
          );
          index_2 ( \
            "0.0005, 0.00124881, 0.00311905, 0.00545462, 0.00779019, 0.0136235, 0.0194569, 0.0340264, 0.0485959, 0.084985, 0.121374, 0.303146" \
          );
          values ( \
            "0.007640209333, 0.01115938133, 0.01995974667, 0.03095568, 0.04194724, 0.06940785333, 0.09687010667, 0.1654393333, 0.2340252, 0.405312, 0.5766321333, 1.432306667", \
            "0.007640092, 0.01115952667, 0.01996204, 0.03095258667, 0.04194492, 0.06940796, 0.0968622, 0.1654452, 0.2340445333, 0.4053081333, 0.5766357333, 1.432186667", \
            "0.008304456, 0.01135000533, 0.01996234667, 0.03095808, 0.04194570667, 0.06940904, 0.09687337333, 0.1654566667, 0.2340390667, 0.4053246667, 0.5766357333, 1.432197333", \
            "0.012178308, 0.01490488, 0.02158238667, 0.03141374667, 0.04196081333, 0.06940796, 0.0968614, 0.1654437333, 0.2340493333, 0.4053318667, 0.5766605333, 1.432276", \
            "0.01566097333, 0.01901412, 0.02560185333, 0.03403634667, 0.04354125333, 0.06946764, 0.09686950667, 0.1654421333, 0.2340401333, 0.4053273333, 0.5765953333, 1.432224", \
            "0.02415957333, 0.02880297333, 0.03779893333, 0.04655392, 0.05398552, 0.07524334667, 0.09931081333, 0.1654513333, 0.2340273333, 0.4053354667, 0.5766304, 1.432233333", \
            "0.03204416, 0.03773964, 0.04867052, 0.05913592, 0.06785078667, 0.08643982667, 0.1074635733, 0.1678737333, 0.2340548, 0.4053385333, 0.5765944, 1.432285333", \
            "0.05196801333, 0.0599174, 0.07488197333, 0.08902566667, 0.1007201867, 0.1241739067, 0.1432861333, 0.1905365333, 0.2469482667, 0.4061174667, 0.5766130667, 1.432296", \
            "0.07122430667, 0.08096176, 0.09913748, 0.11619976, 0.1301194, 0.15814, 0.1808976, 0.2265369333, 0.2742472, 0.4177072, 0.578438, 1.432229333", \
            "0.09657366667, 0.1083429067, 0.1301346933, 0.1503510667, 0.1668333333, 0.1998457333, 0.2267189333, 0.2802144, 0.3237581333, 0.4481942667, 0.5949836, 1.43226", \
            "0.1215875733, 0.1353852, 0.1601897333, 0.1829988, 0.2017292, 0.2390374667, 0.2692572, 0.3296729333, 0.3785298667, 0.4898884, 0.6237876, 1.432317333", \
            "0.171306, 0.1883092, 0.2185429333, 0.2459932, 0.2681070667, 0.3124210667, 0.3484358667, 0.4202357333, 0.4783566667, 0.5951969333, 0.7060390667, 1.442913333", \
            "0.2373044, 0.2584201333, 0.2948508, 0.3272761333, 0.3535233333, 0.4053786667, 0.4473066667, 0.5316022667, 0.6004272, 0.7376928, 0.8487986667, 1.498290667", \
            "0.3025498667, 0.3276846667, 0.3700138667, 0.4067466667, 0.4363278667, 0.4942910667, 0.5414449333, 0.6364977333, 0.7136686667, 0.8677996, 0.9938877333, 1.585544", \
            "0.3671970667, 0.3961461333, 0.444144, 0.4849282667, 0.5171581333, 0.5813973333, 0.6328677333, 0.7363466667, 0.8211949333, 0.9911585333, 1.129407333, 1.696413333", \
            "0.4311777333, 0.4641953333, 0.5174230667, 0.5623613333, 0.597494, 0.6661550667, 0.7220745333, 0.8337224, 0.9249498667, 1.108715467, 1.257470133, 1.824473333" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hdll__buf_8") {
    area : 16.2656;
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
      capacitance : 0.005889954861;
      rise_capacitance : 0.005890458333;
      fall_capacitance : 0.005889451389;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_rise ("receiver_cap_10") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0965349, 0.258974, 0.694748, 0.987009, 1.27927, 1.8638, 5" \
          );
          values ( \
            "0.005369166667, 0.005235671296, 0.005188981481, 0.005178263889, 0.005182592593, 0.005185185185, 0.005186481481, 0.005188287037, 0.005192592593, 0.005217106481" \
          );
        }
        receiver_capacitance1_fall ("receiver_cap_10") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0965349, 0.258974, 0.694748, 0.987009, 1.27927, 1.8638, 5" \
          );
          values ( \
            "0.0045025, 0.004496944444, 0.004507777778, 0.00452150463, 0.004530231481, 0.00453775463, 0.004540717593, 0.004542523148, 0.004545671296, 0.004552708333" \
          );
        }
        receiver_capacitance2_rise ("receiver_cap_10") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0965349, 0.258974, 0.694748, 0.987009, 1.27927, 1.8638, 5" \
          );
          values ( \
            "0.004552662037, 0.004531203704, 0.004561643519, 0.004673263889, 0.004986203704, 0.005850069444, 0.006299212963, 0.006674305556, 0.006905601852, 0.006981319444" \
          );
        }
        receiver_capacitance2_fall ("receiver_cap_10") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0965349, 0.258974, 0.694748, 0.987009, 1.27927, 1.8638, 5" \
          );
          values ( \
            "0.004639467593, 0.004734606481, 0.004767800926, 0.00477724537, 0.00479900463, 0.004866550926, 0.004913078704, 0.004960439815, 0.005052824074, 0.00556" \
          );
        }
      }
    }
    pin ("X") {
      direction : "output";
      max_capacitance : 1.211125714;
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
            "0.0005, 0.00152205, 0.00463329, 0.0141042, 0.0429348, 0.130698, 0.397859, 1.21113" \
          );
          values ( \
            "0.08467023, 0.08816557, 0.09746132, 0.1221788, 0.1916936, 0.3966203, 1.015881, 2.899292", \
            "0.08795545, 0.09145203, 0.1007468, 0.1254582, 0.1950542, 0.4000263, 1.019185, 2.904152", \
            "0.09680311, 0.1002989, 0.1095931, 0.1342992, 0.2039196, 0.4090376, 1.028241, 2.912778", \
            "0.1207144, 0.1241979, 0.1334395, 0.1579573, 0.2273166, 0.4327166, 1.052206, 2.93553", \
            "0.1850807, 0.1884871, 0.1975975, 0.2218832, 0.2909772, 0.4964744, 1.116784, 3.001795", \
            "0.32913, 0.3329011, 0.342768, 0.367895, 0.4372183, 0.6423631, 1.263035, 3.147709", \
            "0.410762, 0.414762, 0.4251161, 0.4508412, 0.5202906, 0.7256014, 1.346001, 3.232195", \
            "0.4859852, 0.4902216, 0.5010703, 0.5274288, 0.5970913, 0.8024497, 1.422583, 3.308914", \
            "0.6236716, 0.628435, 0.6403534, 0.6681139, 0.7383706, 0.9434231, 1.5635, 3.448298", \
            "1.221452, 1.229055, 1.247501, 1.285736, 1.36305, 1.567187, 2.186003, 4.071858" \
          );
        }
        cell_fall ("nldm_10x8") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0965349, 0.258974, 0.694748, 0.987009, 1.27927, 1.8638, 5" \
          );
          index_2 ( \
            "0.0005, 0.00152205, 0.00463329, 0.0141042, 0.0429348, 0.130698, 0.397859, 1.21113" \
          );
          values ( \
            "0.1783992, 0.1811108, 0.1879444, 0.2028906, 0.2335005, 0.3017037, 0.4848009, 1.034643", \
            "0.1817378, 0.1844565, 0.1913064, 0.2062827, 0.2369244, 0.3051373, 0.4882373, 1.038056", \
            "0.1911917, 0.1939089, 0.2007584, 0.215748, 0.2464289, 0.3146636, 0.4977667, 1.047568", \
            "0.2180348, 0.2207418, 0.2275643, 0.2425176, 0.2731778, 0.3414191, 0.5244852, 1.074258", \
            "0.2928074, 0.2955111, 0.3023206, 0.3172136, 0.3478134, 0.4161014, 0.5992298, 1.14899", \
            "0.4967469, 0.4994275, 0.5061837, 0.52096, 0.5515386, 0.6199879, 0.8032587, 1.35323", \
            "0.6338965, 0.636585, 0.6433435, 0.658145, 0.6887633, 0.757295, 0.9406473, 1.490657", \
            "0.7667706, 0.769695, 0.7769567, 0.7925157, 0.8237966, 0.8926354, 1.076016, 1.625967", \
            "1.015182, 1.018591, 1.02697, 1.044571, 1.078512, 1.149914, 1.333796, 1.883573", \
            "2.165438, 2.170902, 2.184116, 2.21088, 2.258755, 2.343947, 2.534238, 3.084336" \
          );
        }
        rise_transition ("nldm_10x8") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0965349, 0.258974, 0.694748, 0.987009, 1.27927, 1.8638, 5" \
          );
          index_2 ( \
            "0.0005, 0.00152205, 0.00463329, 0.0141042, 0.0429348, 0.130698, 0.397859, 1.21113" \
          );
          values ( \
            "0.02752457333, 0.03161285333, 0.04406772, 0.08229782667, 0.2002241333, 0.5606316, 1.657853333, 4.998848", \
            "0.02752352, 0.03161592, 0.04407685333, 0.08229497333, 0.2002205333, 0.5606310667, 1.657842667, 4.999058667", \
            "0.02752556, 0.03161616, 0.04406982667, 0.08229817333, 0.2002041333, 0.5606433333, 1.657777333, 4.998846667", \
            "0.02752544, 0.03161858667, 0.04407577333, 0.0823156, 0.2002217333, 0.5606110667, 1.657850667, 4.998854667", \
            "0.02768336, 0.03177629333, 0.04421481333, 0.08237494667, 0.2002324, 0.5605349333, 1.657869333, 4.998862667", \
            "0.03292613333, 0.03683970667, 0.04877777333, 0.08562978667, 0.2015073333, 0.5606177333, 1.657886667, 4.998917333", \
            "0.03654129333, 0.04035293333, 0.05202456, 0.08804870667, 0.2030138667, 0.5613322667, 1.657841333, 4.998609333", \
            "0.04031453333, 0.04401374667, 0.05538864, 0.09060633333, 0.2042205333, 0.5621677333, 1.657946667, 4.998773333", \
            "0.0482188, 0.05176266667, 0.06258314667, 0.09618292, 0.2068781333, 0.5636749333, 1.658512, 4.99874", \
            "0.09035392, 0.09456385333, 0.1060803067, 0.1353590667, 0.2283877333, 0.5702009333, 1.662722667, 4.999838667" \
          );
        }
        fall_transition ("nldm_10x8") {
          index_1 ( \
            "0.005, 0.0134135, 0.0359843, 0.0965349, 0.258974, 0.694748, 0.987009, 1.27927, 1.8638, 5" \
          );
          index_2 ( \
            "0.0005, 0.00152205, 0.00463329, 0.0141042, 0.0429348, 0.130698, 0.397859, 1.21113" \
          );
          values ( \
            "0.03320792, 0.03471881333, 0.03909196, 0.05143916, 0.08509293333, 0.1813641333, 0.4868861333, 1.442288", \
            "0.03321232, 0.03471845333, 0.03909197333, 0.05144004, 0.08508553333, 0.1813389333, 0.4868862667, 1.442292", \
            "0.03321137333, 0.03471774667, 0.03909168, 0.05143258667, 0.08507466667, 0.181348, 0.4868802667, 1.442293333", \
            "0.03320910667, 0.03471794667, 0.03909409333, 0.05143969333, 0.08507266667, 0.1813212, 0.4868316, 1.442288", \
            "0.03320982667, 0.03471949333, 0.03910072, 0.05148154667, 0.08513714667, 0.1813424, 0.4868828, 1.442292", \
            "0.03325974667, 0.03478901333, 0.03924466667, 0.05177577333, 0.08542330667, 0.1814370667, 0.4868708, 1.442272", \
            "0.0339604, 0.03544088, 0.03980454667, 0.05221805333, 0.08569984, 0.1815330667, 0.4868832, 1.442266667", \
            "0.03902706667, 0.04038582667, 0.04439710667, 0.05593157333, 0.08792902667, 0.1823362667, 0.4870109333, 1.442298667", \
            "0.04914048, 0.05053694667, 0.05461782667, 0.06599924, 0.09696085333, 0.1883718667, 0.4882142667, 1.442302667", \
            "0.09558472, 0.09719949333, 0.1018937333, 0.1147623333, 0.145454, 0.225684, 0.5052204, 1.446672" \
          );
        }
      }
    }
  }
}
