/* brwire generated this library: brwire characterize --twin hdll --corner tt_025C_1v80 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hdll__tt_025C_1v80.md */
library ("sky130_fd_sc_hdll__tt_025C_1v80") {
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
    "VPWR", \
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
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 0.75;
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
  lu_table_template ("nldm_9x9") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
  }
  lu_table_template ("nldm_13x13") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13" \
    );
  }
  lu_table_template ("receiver_cap_9") {
    variable_1 : "input_net_transition";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
  }
  lu_table_template ("receiver_cap_13") {
    variable_1 : "input_net_transition";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13" \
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
      capacitance : 0.004511919444;
      rise_capacitance : 0.004512522222;
      fall_capacitance : 0.004511316667;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_rise ("receiver_cap_13") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.212077, 0.293997, 0.386517, 0.479036, 0.664074, 0.873057, 1.08204, 1.5" \
          );
          values ( \
            "0.004035333333, 0.004047462963, 0.004100277778, 0.004203814815, 0.004339203704, 0.004423055556, 0.004485833333, 0.004549296296, 0.004600740741, 0.004676537037, 0.004733425926, 0.00477612963, 0.004847722222" \
          );
        }
        receiver_capacitance1_fall ("receiver_cap_13") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.212077, 0.293997, 0.386517, 0.479036, 0.664074, 0.873057, 1.08204, 1.5" \
          );
          values ( \
            "0.003485, 0.003553611111, 0.003611425926, 0.003655444444, 0.003684240741, 0.003698148148, 0.00370687037, 0.003713759259, 0.003719351852, 0.0037285, 0.003736518519, 0.003742092593, 0.003751037037" \
          );
        }
        receiver_capacitance2_rise ("receiver_cap_13") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.212077, 0.293997, 0.386517, 0.479036, 0.664074, 0.873057, 1.08204, 1.5" \
          );
          values ( \
            "0.003961555556, 0.004028185185, 0.004165407407, 0.004301703704, 0.00464512963, 0.005052740741, 0.005431666667, 0.005466962963, 0.005417888889, 0.005332574074, 0.005268814815, 0.005221518519, 0.005144555556" \
          );
        }
        receiver_capacitance2_fall ("receiver_cap_13") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.212077, 0.293997, 0.386517, 0.479036, 0.664074, 0.873057, 1.08204, 1.5" \
          );
          values ( \
            "0.003891092593, 0.003931518519, 0.003973555556, 0.00404562963, 0.004202074074, 0.004384240741, 0.004563314815, 0.004758611111, 0.004945814815, 0.005347944444, 0.005862074074, 0.006101425926, 0.006199777778" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      max_capacitance : 0.2287075305;
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("nldm_13x13") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.212077, 0.293997, 0.386517, 0.479036, 0.664074, 0.873057, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00119954, 0.00203866, 0.00287779, 0.00489092, 0.00690404, 0.0117337, 0.0165633, 0.02815, 0.0397367, 0.067534, 0.0953314, 0.228708" \
          );
          values ( \
            "0.01261576, 0.01582608, 0.01927809, 0.02250824, 0.02986146, 0.0369895, 0.05377774, 0.07044088, 0.1102067, 0.1499473, 0.2451094, 0.3403242, 0.7969632", \
            "0.01436896, 0.01735568, 0.02074797, 0.02399633, 0.03146946, 0.03870669, 0.05566715, 0.07241373, 0.1123005, 0.1520709, 0.2472832, 0.3425703, 0.7990991", \
            "0.01920118, 0.02195298, 0.0251812, 0.02834826, 0.03577137, 0.04304451, 0.06014854, 0.07699764, 0.1170369, 0.1569263, 0.252232, 0.347537, 0.804271", \
            "0.02891825, 0.03269451, 0.03639811, 0.03942646, 0.04665091, 0.05382668, 0.07087643, 0.08779131, 0.1280023, 0.1679664, 0.2634252, 0.3587948, 0.8157324", \
            "0.04336394, 0.04954082, 0.05560793, 0.06077417, 0.07097657, 0.07935598, 0.0963506, 0.1131448, 0.1532894, 0.1933309, 0.2889712, 0.3844045, 0.8415162", \
            "0.05535182, 0.063704, 0.0718896, 0.07885382, 0.09257903, 0.1037354, 0.1250983, 0.1423699, 0.1823803, 0.2223589, 0.3180422, 0.413481, 0.8708779", \
            "0.06521663, 0.07535343, 0.08535876, 0.09386894, 0.1106133, 0.1242489, 0.1501574, 0.1708086, 0.2117069, 0.2516181, 0.3472177, 0.4427242, 0.8999776", \
            "0.07495813, 0.0867934, 0.09853636, 0.1085825, 0.1283576, 0.1444602, 0.1750561, 0.1993086, 0.2449498, 0.2847954, 0.3803255, 0.4756917, 0.9331717", \
            "0.08379943, 0.097084, 0.1103464, 0.121698, 0.1442069, 0.162547, 0.1974227, 0.2250007, 0.2767132, 0.3180752, 0.4135021, 0.5089598, 0.9661919", \
            "0.09984652, 0.1154816, 0.1312655, 0.1449157, 0.1721054, 0.1944043, 0.2369091, 0.2705308, 0.333308, 0.3825876, 0.4800107, 0.5754064, 1.032699", \
            "0.1163774, 0.1341584, 0.1522226, 0.1679542, 0.1996441, 0.2257854, 0.275795, 0.3154977, 0.3894889, 0.4474324, 0.5553205, 0.6505865, 1.107672", \
            "0.1318625, 0.1514225, 0.1714474, 0.1889262, 0.2243815, 0.2538603, 0.3106314, 0.3557908, 0.4399935, 0.5058609, 0.6279792, 0.7259502, 1.182618", \
            "0.1608854, 0.1833976, 0.2065596, 0.2269685, 0.2686948, 0.3037629, 0.3720454, 0.4268083, 0.5293158, 0.6094544, 0.7575887, 0.8732674, 1.333305" \
          );
        }
        cell_fall ("nldm_13x13") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.212077, 0.293997, 0.386517, 0.479036, 0.664074, 0.873057, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00119954, 0.00203866, 0.00287779, 0.00489092, 0.00690404, 0.0117337, 0.0165633, 0.02815, 0.0397367, 0.067534, 0.0953314, 0.228708" \
          );
          values ( \
            "0.008006569, 0.009559972, 0.01121738, 0.01278828, 0.01640664, 0.01993426, 0.02827888, 0.03656907, 0.05640248, 0.07620101, 0.1237135, 0.1712012, 0.39894", \
            "0.009539117, 0.01103767, 0.01272995, 0.01434258, 0.01804275, 0.02162179, 0.03003553, 0.03835946, 0.05822759, 0.07803766, 0.1255531, 0.1730462, 0.4007794", \
            "0.01282874, 0.01470323, 0.01654016, 0.01815986, 0.02191058, 0.02554454, 0.03403832, 0.04241404, 0.0623422, 0.08218014, 0.1297127, 0.1772312, 0.4050843", \
            "0.01700633, 0.01990777, 0.02283498, 0.02536986, 0.03045818, 0.03467876, 0.04329015, 0.05171, 0.07169596, 0.09157506, 0.139161, 0.1866592, 0.4144954", \
            "0.02165461, 0.026198, 0.03077386, 0.03472605, 0.04268204, 0.04927612, 0.06210202, 0.07250289, 0.09311857, 0.1129889, 0.1605976, 0.2081436, 0.4359993", \
            "0.02392404, 0.02989711, 0.03589472, 0.04107913, 0.05149718, 0.06012368, 0.07689294, 0.0904616, 0.1164605, 0.1374622, 0.1849748, 0.23244, 0.4603452", \
            "0.02470196, 0.03188129, 0.03908636, 0.04530826, 0.05778908, 0.06814281, 0.08821106, 0.1044522, 0.1354602, 0.1603871, 0.2094743, 0.2568855, 0.4846691", \
            "0.02453285, 0.03290772, 0.04130271, 0.04855292, 0.06310531, 0.075138, 0.09850984, 0.117385, 0.1534155, 0.1822393, 0.2372225, 0.2846196, 0.512235", \
            "0.02362864, 0.03307916, 0.04254122, 0.05070671, 0.0670947, 0.08068443, 0.1069905, 0.12823, 0.1687411, 0.2011849, 0.2627783, 0.3124899, 0.5397595", \
            "0.02037961, 0.03170915, 0.04304408, 0.05284176, 0.0724903, 0.08876081, 0.1203029, 0.1457851, 0.1942691, 0.2330069, 0.3064179, 0.3651884, 0.5951931", \
            "0.0152242, 0.02837914, 0.04155864, 0.0529459, 0.07578458, 0.09471227, 0.131433, 0.1611044, 0.2174786, 0.2624914, 0.3476572, 0.4155825, 0.6579862", \
            "0.009047973, 0.02380671, 0.03861521, 0.05139921, 0.07708094, 0.09840582, 0.139735, 0.1731605, 0.236659, 0.2873369, 0.3830994, 0.4593711, 0.7210021", \
            "-0.005253242, 0.01226345, 0.02987158, 0.04509644, 0.07576873, 0.1012243, 0.1507139, 0.1907183, 0.2668729, 0.3275576, 0.4421128, 0.5331423, 0.8423835" \
          );
        }
        rise_transition ("nldm_13x13") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.212077, 0.293997, 0.386517, 0.479036, 0.664074, 0.873057, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00119954, 0.00203866, 0.00287779, 0.00489092, 0.00690404, 0.0117337, 0.0165633, 0.02815, 0.0397367, 0.067534, 0.0953314, 0.228708" \
          );
          values ( \
            "0.01134338533, 0.01588554667, 0.02133286667, 0.02677713333, 0.03982382667, 0.05287701333, 0.08416048, 0.1154377867, 0.19045, 0.2655137333, 0.4454465333, 0.6255242667, 1.489250667", \
            "0.01134217867, 0.01588722667, 0.02133326667, 0.02677597333, 0.03983237333, 0.05287474667, 0.08416306667, 0.1154396267, 0.1904797333, 0.2655150667, 0.445452, 0.6255229333, 1.489153333", \
            "0.011391432, 0.01588756, 0.02133546667, 0.02677708, 0.03983221333, 0.05287766667, 0.08415002667, 0.1154424, 0.190462, 0.2655138667, 0.445434, 0.6255041333, 1.489232", \
            "0.01833668, 0.02076721333, 0.02457589333, 0.02889137333, 0.04035696, 0.05287753333, 0.08416492, 0.1154434267, 0.1904798667, 0.2655133333, 0.4454684, 0.6255165333, 1.489168", \
            "0.02873316, 0.03394686667, 0.03919614667, 0.04379962667, 0.0524448, 0.06171558667, 0.08756637333, 0.1163256933, 0.1904485333, 0.2655113333, 0.4455052, 0.6253750667, 1.488982667", \
            "0.03896336, 0.04579196, 0.05241354667, 0.05812074667, 0.06965104, 0.07943564, 0.10046564, 0.1251325333, 0.1922850667, 0.2655185333, 0.4455148, 0.6253752, 1.489218667", \
            "0.04781786667, 0.0561366, 0.0641994, 0.07097448, 0.08447138667, 0.09569058667, 0.1177801333, 0.1392386667, 0.1999618667, 0.2682452, 0.4454965333, 0.6255250667, 1.488872", \
            "0.05656792, 0.06649225333, 0.07602104, 0.08408137333, 0.09972392, 0.11258688, 0.1378310667, 0.1586602667, 0.2134056, 0.2767086667, 0.4460530667, 0.6254676, 1.489209333", \
            "0.06438878667, 0.07573789333, 0.08674506667, 0.09589996, 0.1136942, 0.1281934, 0.1560982667, 0.179204, 0.2300733333, 0.2888738667, 0.4497568, 0.62555, 1.489184", \
            "0.07826353333, 0.09203004, 0.1055355467, 0.1169410933, 0.138866, 0.1564657333, 0.1897232, 0.2166874667, 0.2694065333, 0.3207673333, 0.4670213333, 0.6313064, 1.489222667", \
            "0.09213505333, 0.1081835333, 0.1240496133, 0.1376193333, 0.1639124, 0.1848941333, 0.2240758667, 0.2551190667, 0.3148825333, 0.3645706667, 0.4963656, 0.6495248, 1.489209333", \
            "0.1049816667, 0.1227142267, 0.1407209333, 0.1560729333, 0.1862065333, 0.2102974667, 0.2551613333, 0.2904409333, 0.3569373333, 0.4110906667, 0.5336988, 0.6758476, 1.489153333", \
            "0.1287399467, 0.1492896, 0.1703596, 0.188692, 0.2255445333, 0.2552548, 0.3110261333, 0.3539476, 0.4337021333, 0.4971505333, 0.6214342667, 0.7466986667, 1.499616" \
          );
        }
        fall_transition ("nldm_13x13") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.212077, 0.293997, 0.386517, 0.479036, 0.664074, 0.873057, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00119954, 0.00203866, 0.00287779, 0.00489092, 0.00690404, 0.0117337, 0.0165633, 0.02815, 0.0397367, 0.067534, 0.0953314, 0.228708" \
          );
          values ( \
            "0.004809014667, 0.006898634667, 0.009408629333, 0.011918084, 0.01794481333, 0.02397104, 0.03842468, 0.0528786, 0.08755690667, 0.1222302267, 0.2054014667, 0.2885797333, 0.6877805333", \
            "0.004808676, 0.006898633333, 0.009408613333, 0.01191996267, 0.01794525333, 0.02396830667, 0.03842637333, 0.05288077333, 0.08756196, 0.12222964, 0.2054168, 0.2885784, 0.6877604", \
            "0.006844661333, 0.008331081333, 0.01027621467, 0.012416524, 0.01799129333, 0.02397166667, 0.03842390667, 0.05287174667, 0.08755358667, 0.12223224, 0.2054244, 0.2885776, 0.6876968", \
            "0.011314536, 0.01380637333, 0.01632713333, 0.01854058667, 0.02298785333, 0.02747848, 0.039781, 0.05323569333, 0.08755853333, 0.1222322267, 0.2054238667, 0.2886028, 0.68778", \
            "0.01972086667, 0.02358338667, 0.02737090667, 0.0306322, 0.03722984, 0.04279033333, 0.05395746667, 0.06401037333, 0.09230472, 0.1238134267, 0.2054250667, 0.2885878667, 0.6877676", \
            "0.02762522667, 0.03275161333, 0.03775074667, 0.04199025333, 0.05044258667, 0.05746002667, 0.0713494, 0.08289728, 0.1070732267, 0.1341561333, 0.208184, 0.2886761333, 0.6877445333", \
            "0.03467097333, 0.04087745333, 0.04689253333, 0.05198698667, 0.06205232, 0.07037333333, 0.08659956, 0.09998588, 0.1264530533, 0.1501837333, 0.2171788, 0.2924861333, 0.6877338667", \
            "0.04200508, 0.04925149333, 0.05629201333, 0.06223910667, 0.07393176, 0.08356569333, 0.1022310533, 0.1174704133, 0.1473493333, 0.1721345333, 0.2324, 0.3022317333, 0.6877005333", \
            "0.04888329333, 0.05708644, 0.06502826667, 0.07173469333, 0.08493717333, 0.09572813333, 0.1166355867, 0.1336344, 0.1666872, 0.1938670667, 0.2511481333, 0.3160594667, 0.6878210667", \
            "0.06171781333, 0.071541, 0.08110590667, 0.08916769333, 0.1050179467, 0.11797448, 0.1428492, 0.1630013333, 0.2017456, 0.2333961333, 0.2952834667, 0.3520549333, 0.6955305333", \
            "0.07515649333, 0.08662382667, 0.09777174667, 0.1071867067, 0.12569276, 0.1407213333, 0.1696493333, 0.1928524, 0.2373781333, 0.2735874667, 0.3436608, 0.4014777333, 0.7164457333", \
            "0.08785618667, 0.1007590667, 0.1132958933, 0.1239346933, 0.1448002667, 0.1618304, 0.1943821333, 0.2205009333, 0.2703692, 0.3104577333, 0.3881676, 0.4517786667, 0.7463434667", \
            "0.1116181867, 0.12704056, 0.1420930667, 0.1549037333, 0.180028, 0.2004369333, 0.2395778667, 0.2708109333, 0.3301261333, 0.3777228, 0.4687828, 0.5429137333, 0.8254765333" \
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
      capacitance : 0.006767861111;
      rise_capacitance : 0.006768388889;
      fall_capacitance : 0.006767333333;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_rise ("receiver_cap_9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.006151722222, 0.006171518519, 0.006228277778, 0.006338648148, 0.006500333333, 0.006690277778, 0.006959740741, 0.007109, 0.007206055556" \
          );
        }
        receiver_capacitance1_fall ("receiver_cap_9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.005280981481, 0.005373907407, 0.005444092593, 0.005495907407, 0.005531481481, 0.005559518519, 0.005586296296, 0.005604907407, 0.005616462963" \
          );
        }
        receiver_capacitance2_rise ("receiver_cap_9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.005991703704, 0.006008777778, 0.006134111111, 0.00630812963, 0.006723944444, 0.007510555556, 0.008022148148, 0.007886814815, 0.007781574074" \
          );
        }
        receiver_capacitance2_fall ("receiver_cap_9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.005872574074, 0.005918037037, 0.005960481481, 0.006031740741, 0.006187722222, 0.006548444444, 0.007227981481, 0.007885388889, 0.009011740741" \
          );
        }
      }
    }
    pin ("X") {
      direction : "output";
      max_capacitance : 0.9196737647;
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("nldm_9x9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00146336, 0.00428283, 0.00840872, 0.0125346, 0.0366853, 0.107367, 0.314234, 0.919674" \
          );
          values ( \
            "0.04559947, 0.04709841, 0.05094404, 0.05580002, 0.06020016, 0.0830171, 0.1448399, 0.3224663, 0.8409632", \
            "0.04732189, 0.0488216, 0.0526684, 0.05752361, 0.06192319, 0.08474693, 0.1465915, 0.3241786, 0.8423991", \
            "0.05128863, 0.05278893, 0.05663556, 0.06149008, 0.06588523, 0.08868698, 0.1505581, 0.3281581, 0.8465509", \
            "0.06051973, 0.06201641, 0.06585268, 0.07068399, 0.0750507, 0.09772594, 0.1596039, 0.3373463, 0.8556833", \
            "0.0807707, 0.0823086, 0.08618817, 0.09100993, 0.09535258, 0.1179016, 0.1797518, 0.357803, 0.876321", \
            "0.1109954, 0.1129001, 0.1175159, 0.1229678, 0.1276874, 0.150911, 0.2128678, 0.390933, 0.9096705", \
            "0.1485596, 0.1511954, 0.1574633, 0.1645295, 0.1702896, 0.1955825, 0.2577274, 0.4358897, 0.9546123", \
            "0.1719631, 0.175174, 0.1828393, 0.1914521, 0.1983827, 0.2267165, 0.2895502, 0.4674677, 0.9863287", \
            "0.1860023, 0.1896435, 0.198401, 0.2082655, 0.2161899, 0.2477469, 0.3117935, 0.4894248, 1.00813" \
          );
        }
        cell_fall ("nldm_9x9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00146336, 0.00428283, 0.00840872, 0.0125346, 0.0366853, 0.107367, 0.314234, 0.919674" \
          );
          values ( \
            "0.07057417, 0.07206267, 0.07576015, 0.08015876, 0.08389215, 0.1004545, 0.1358441, 0.2259341, 0.4846747", \
            "0.07241307, 0.07390369, 0.0776034, 0.08200626, 0.08574433, 0.1023249, 0.1377246, 0.2278169, 0.4865584", \
            "0.07689479, 0.07838213, 0.08207371, 0.08647156, 0.09020729, 0.1067897, 0.1422005, 0.2322946, 0.4910509", \
            "0.08769106, 0.0891744, 0.09285829, 0.097241, 0.100967, 0.1175123, 0.1529286, 0.2430322, 0.5017911", \
            "0.11316, 0.1146393, 0.1183101, 0.1226714, 0.1263725, 0.1428586, 0.1782974, 0.2684646, 0.5272639", \
            "0.1685879, 0.1701982, 0.1741486, 0.1787553, 0.1826131, 0.1994441, 0.2351458, 0.3254587, 0.5843821", \
            "0.2595173, 0.2616264, 0.2667932, 0.2727659, 0.2776541, 0.2976513, 0.336292, 0.4282719, 0.6870307", \
            "0.3362711, 0.3387575, 0.3448715, 0.3519735, 0.3578071, 0.3813173, 0.4231144, 0.5165104, 0.7759166", \
            "0.3999322, 0.4026884, 0.4094993, 0.4174573, 0.4240039, 0.4504623, 0.495616, 0.590582, 0.8501005" \
          );
        }
        rise_transition ("nldm_9x9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00146336, 0.00428283, 0.00840872, 0.0125346, 0.0366853, 0.107367, 0.314234, 0.919674" \
          );
          values ( \
            "0.01393434667, 0.01552482667, 0.01998194667, 0.02630686667, 0.03260281333, 0.07034197333, 0.1841784, 0.5190846667, 1.499301333", \
            "0.01393362667, 0.01552622667, 0.01998130667, 0.02630576, 0.03259402667, 0.07033825333, 0.1841469333, 0.5190185333, 1.49908", \
            "0.01392978667, 0.01552534667, 0.01998234667, 0.02630390667, 0.03260274667, 0.07033764, 0.1841525333, 0.5190230667, 1.499318667", \
            "0.01393584, 0.01552786667, 0.01999206667, 0.02632412, 0.03261925333, 0.07034692, 0.1841804, 0.5190441333, 1.498930667", \
            "0.01509173333, 0.01660864, 0.02088973333, 0.02701918667, 0.0331694, 0.07052025333, 0.1841914667, 0.5191005333, 1.499325333", \
            "0.02005828, 0.02158826667, 0.02567666667, 0.03137876, 0.03710085333, 0.07266932, 0.1846752, 0.5191174667, 1.499166667", \
            "0.02905356, 0.03094597333, 0.03558781333, 0.04121272, 0.04638308, 0.07811774667, 0.1863912, 0.5198257333, 1.499246667", \
            "0.036802, 0.03906294667, 0.04452482667, 0.05082398667, 0.05617545333, 0.08543670667, 0.1886446667, 0.5205917333, 1.499648", \
            "0.04319444, 0.04578022667, 0.05198081333, 0.05899329333, 0.06480589333, 0.09332572, 0.191482, 0.521114, 1.500046667" \
          );
        }
        fall_transition ("nldm_9x9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00146336, 0.00428283, 0.00840872, 0.0125346, 0.0366853, 0.107367, 0.314234, 0.919674" \
          );
          values ( \
            "0.01585594667, 0.01706773333, 0.02008182667, 0.02381610667, 0.02720277333, 0.04500432, 0.09434737333, 0.2443137333, 0.6960361333", \
            "0.01585601333, 0.01706562667, 0.02008378667, 0.02381688, 0.02720105333, 0.04499886667, 0.09434308, 0.2443134667, 0.6960704", \
            "0.01585784, 0.01706561333, 0.020084, 0.02381736, 0.02720269333, 0.04499469333, 0.09434276, 0.2443138667, 0.6960856", \
            "0.01585764, 0.01706641333, 0.02008441333, 0.02382013333, 0.02720996, 0.0450084, 0.09434830667, 0.2443142667, 0.6960842667", \
            "0.01585961333, 0.01707228, 0.02010332, 0.0238596, 0.0272696, 0.04510522667, 0.09438634667, 0.2443153333, 0.6961022667", \
            "0.01878948, 0.01999393333, 0.02294256, 0.02653936, 0.02973942667, 0.04668654667, 0.09498189333, 0.2444050667, 0.6960842667", \
            "0.02856102667, 0.03006724, 0.03367866667, 0.0377628, 0.04111218667, 0.05703645333, 0.1024643867, 0.2474476, 0.6961830667", \
            "0.03735961333, 0.03907937333, 0.04332253333, 0.04814949333, 0.05204568, 0.06836176, 0.1106385333, 0.2515125333, 0.69779", \
            "0.04475418667, 0.04662090667, 0.0512956, 0.05670713333, 0.06107805333, 0.07866249333, 0.1189867733, 0.2551401333, 0.6993098667" \
          );
        }
      }
    }
  }
}
