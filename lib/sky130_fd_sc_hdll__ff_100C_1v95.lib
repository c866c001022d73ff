/* brwire generated this library: brwire characterize --twin hdll --corner ff_100C_1v95 --cells inv_2 buf_8 --refine --out lib --report reports/sky130_fd_sc_hdll__ff_100C_1v95.md */
library ("sky130_fd_sc_hdll__ff_100C_1v95") {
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
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  nom_process : 1.0;
  nom_temperature : 100.0;
  nom_voltage : 1.95;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 0.75;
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
  lu_table_template ("nldm_9x8") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8" \
    );
  }
  lu_table_template ("nldm_14x14") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14" \
    );
  }
  lu_table_template ("receiver_cap_9") {
    variable_1 : "input_net_transition";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
  }
  lu_table_template ("receiver_cap_14") {
    variable_1 : "input_net_transition";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14" \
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
      capacitance : 0.004860866667;
      rise_capacitance : 0.004861364103;
      fall_capacitance : 0.004860369231;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_rise ("receiver_cap_14") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0415666, 0.0576227, 0.0938898, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 1.08204, 1.29102, 1.5" \
          );
          values ( \
            "0.004232273504, 0.00428157265, 0.004384991453, 0.004482991453, 0.00456382906, 0.004702683761, 0.004818273504, 0.005012478632, 0.005139196581, 0.005290547009, 0.005381367521, 0.005540068376, 0.005607042735, 0.005667726496" \
          );
        }
        receiver_capacitance1_fall ("receiver_cap_14") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0415666, 0.0576227, 0.0938898, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 1.08204, 1.29102, 1.5" \
          );
          values ( \
            "0.003927179487, 0.004018119658, 0.004093247863, 0.004132547009, 0.004155521368, 0.004185230769, 0.004203811966, 0.00423582906, 0.004256307692, 0.004284564103, 0.004301470085, 0.004323487179, 0.004330478632, 0.004336" \
          );
        }
        receiver_capacitance2_rise ("receiver_cap_14") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0415666, 0.0576227, 0.0938898, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 1.08204, 1.29102, 1.5" \
          );
          values ( \
            "0.004334786325, 0.004539008547, 0.004830461538, 0.004918205128, 0.005008051282, 0.00522408547, 0.005428547009, 0.005880017094, 0.00585791453, 0.005698974359, 0.005599162393, 0.005430769231, 0.005361521368, 0.005298923077" \
          );
        }
        receiver_capacitance2_fall ("receiver_cap_14") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0415666, 0.0576227, 0.0938898, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 1.08204, 1.29102, 1.5" \
          );
          values ( \
            "0.00410234188, 0.004158461538, 0.004246632479, 0.004312940171, 0.004370923077, 0.004508923077, 0.004648598291, 0.004950495726, 0.005244888889, 0.006079196581, 0.006476769231, 0.006602820513, 0.006603641026, 0.006601487179" \
          );
        }
      }
    }
    pin ("Y") {
      direction : "output";
      max_capacitance : 0.2763408247;
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("nldm_14x14") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0415666, 0.0576227, 0.0938898, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 1.08204, 1.29102, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0012324, 0.00303763, 0.00526239, 0.00748715, 0.0102289, 0.0129707, 0.0184543, 0.0319703, 0.0454863, 0.0788006, 0.112115, 0.194228, 0.276341" \
          );
          values ( \
            "0.009822217, 0.01239385, 0.01804762, 0.02440752, 0.03052511, 0.0379306, 0.04527212, 0.05985347, 0.09564548, 0.1313421, 0.219293, 0.3072031, 0.5237999, 0.7404503", \
            "0.01135515, 0.01370829, 0.01922272, 0.02564943, 0.03185712, 0.03935166, 0.04675803, 0.06143644, 0.09733806, 0.1330964, 0.2210867, 0.3090154, 0.5256709, 0.7422078", \
            "0.01554326, 0.01776521, 0.02293326, 0.02922248, 0.03541443, 0.04295126, 0.05040619, 0.06518075, 0.1012249, 0.1370744, 0.2251534, 0.3130981, 0.5297971, 0.7464859", \
            "0.01852822, 0.02171286, 0.02766012, 0.03377951, 0.03988439, 0.04737185, 0.05481471, 0.06960857, 0.105722, 0.1416252, 0.2297769, 0.3178022, 0.534541, 0.7512259", \
            "0.02093581, 0.0246817, 0.03183659, 0.03855384, 0.04458011, 0.05200604, 0.05941318, 0.07416703, 0.1102953, 0.146208, 0.2344489, 0.3224562, 0.5392115, 0.755903", \
            "0.02529358, 0.03003532, 0.03915542, 0.0478737, 0.05514839, 0.0628178, 0.07014238, 0.08478821, 0.1208337, 0.1567548, 0.2450257, 0.3331142, 0.5499463, 0.7665895", \
            "0.02899818, 0.0344414, 0.04508795, 0.05535244, 0.06389053, 0.07299511, 0.08107669, 0.09565473, 0.1315713, 0.1674501, 0.2557078, 0.3438121, 0.560696, 0.7773965", \
            "0.03645437, 0.04298236, 0.05604991, 0.06896921, 0.07984451, 0.09144464, 0.1016917, 0.119537, 0.15624, 0.191967, 0.2800697, 0.3681305, 0.5850156, 0.8016878", \
            "0.04325345, 0.0505978, 0.06537417, 0.08019772, 0.09284587, 0.1064471, 0.1185078, 0.1394935, 0.1810971, 0.2167892, 0.3046855, 0.3926495, 0.6094492, 0.8260806", \
            "0.05731835, 0.06609725, 0.08378885, 0.1016733, 0.1171606, 0.1340613, 0.1492366, 0.1758881, 0.2288282, 0.2716563, 0.3608576, 0.4485113, 0.664969, 0.8815632", \
            "0.07038383, 0.08029662, 0.1002628, 0.1204701, 0.1379888, 0.1572689, 0.1747078, 0.2056468, 0.2677537, 0.3181302, 0.4173836, 0.5049136, 0.7209071, 0.9372442", \
            "0.0981065, 0.1098964, 0.1338779, 0.1581299, 0.1791775, 0.2023629, 0.2234714, 0.2612653, 0.3389179, 0.4028928, 0.5291543, 0.6309925, 0.8482534, 1.064045", \
            "0.1114565, 0.1239573, 0.1495348, 0.1754746, 0.1979882, 0.2227534, 0.2453051, 0.2857787, 0.3694156, 0.4388298, 0.5766772, 0.6877486, 0.9121415, 1.127758", \
            "0.1245814, 0.1377165, 0.1647385, 0.1921627, 0.2159962, 0.24222, 0.266073, 0.3089162, 0.3977803, 0.4720451, 0.6203822, 0.7400291, 0.9762417, 1.191583" \
          );
        }
        cell_fall ("nldm_14x14") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0415666, 0.0576227, 0.0938898, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 1.08204, 1.29102, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0012324, 0.00303763, 0.00526239, 0.00748715, 0.0102289, 0.0129707, 0.0184543, 0.0319703, 0.0454863, 0.0788006, 0.112115, 0.194228, 0.276341" \
          );
          values ( \
            "0.00712155, 0.008452198, 0.0114492, 0.01490539, 0.0182616, 0.0223468, 0.02640351, 0.03447478, 0.05430254, 0.07409764, 0.1228539, 0.171591, 0.291721, 0.4118649", \
            "0.008305699, 0.009626011, 0.01266506, 0.01618112, 0.01958357, 0.02370369, 0.02778322, 0.0358874, 0.05575129, 0.0755609, 0.1243353, 0.1730886, 0.2932238, 0.4133497", \
            "0.01027955, 0.01216509, 0.01581255, 0.01932545, 0.02274547, 0.02689423, 0.03099877, 0.0391393, 0.05904959, 0.0788772, 0.1276877, 0.1764271, 0.296599, 0.4167384", \
            "0.01120087, 0.01360651, 0.0182904, 0.02279273, 0.02652238, 0.0306503, 0.03475082, 0.04289343, 0.0628233, 0.08266745, 0.1314797, 0.1802595, 0.3004148, 0.420541", \
            "0.01164238, 0.01443962, 0.01993664, 0.02525824, 0.02969735, 0.03443108, 0.03860315, 0.04672468, 0.06663096, 0.08647932, 0.1352899, 0.1840774, 0.304244, 0.4243866", \
            "0.01183294, 0.01532135, 0.02220989, 0.02896048, 0.03463116, 0.04069618, 0.04606422, 0.05542541, 0.07538858, 0.09519953, 0.1439803, 0.192721, 0.3128948, 0.4330179", \
            "0.01141664, 0.01547064, 0.02345977, 0.03130647, 0.03794295, 0.04505732, 0.05138248, 0.06240264, 0.08431143, 0.1040347, 0.1527451, 0.2014783, 0.3215745, 0.4416829", \
            "0.009352348, 0.01444279, 0.02442613, 0.03422319, 0.04252326, 0.05148384, 0.0594746, 0.07346629, 0.1013641, 0.1240437, 0.172764, 0.2213734, 0.3413612, 0.4614119", \
            "0.00647195, 0.01239256, 0.02398683, 0.03534871, 0.04498228, 0.05536974, 0.0646614, 0.08097801, 0.1136624, 0.1402878, 0.1931075, 0.2414819, 0.361265, 0.4812298", \
            "-0.00141761, 0.005939868, 0.02037691, 0.03454729, 0.04656266, 0.05953741, 0.07114058, 0.0915439, 0.1326622, 0.1663482, 0.2332017, 0.2874054, 0.406698, 0.52632", \
            "-0.01028002, -0.00183302, 0.01482671, 0.03121737, 0.04513344, 0.06016999, 0.07360486, 0.09728938, 0.1450278, 0.1842912, 0.2625, 0.326085, 0.4527018, 0.5718487", \
            "-0.03196334, -0.02169283, -0.001236645, 0.01903907, 0.03630364, 0.05498917, 0.07172641, 0.1012503, 0.1608918, 0.2100156, 0.3082985, 0.3885071, 0.5475394, 0.676209", \
            "-0.04328648, -0.03230817, -0.01032794, 0.01152226, 0.03014685, 0.05034486, 0.06845999, 0.1004347, 0.1650134, 0.2182323, 0.324815, 0.4120329, 0.5851325, 0.7252468", \
            "-0.05480784, -0.04321172, -0.01987906, 0.003383827, 0.02325327, 0.0448419, 0.06415734, 0.09835365, 0.1674356, 0.2244165, 0.3386122, 0.4322137, 0.6179629, 0.7687854" \
          );
        }
        rise_transition ("nldm_14x14") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0415666, 0.0576227, 0.0938898, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 1.08204, 1.29102, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0012324, 0.00303763, 0.00526239, 0.00748715, 0.0102289, 0.0129707, 0.0184543, 0.0319703, 0.0454863, 0.0788006, 0.112115, 0.194228, 0.276341" \
          );
          values ( \
            "0.009764616, 0.01362314667, 0.02313616, 0.03484238667, 0.04653630667, 0.06096373333, 0.07537948, 0.1042044, 0.1752481333, 0.2462753333, 0.4213062667, 0.5964577333, 1.0277088, 1.459389333", \
            "0.009760992, 0.01362230667, 0.02313576, 0.03484564, 0.04653446667, 0.06096045333, 0.07537478667, 0.1042039333, 0.1752489333, 0.2462853333, 0.4213716, 0.5964586667, 1.027898933, 1.459298667", \
            "0.011845272, 0.01471593333, 0.0231448, 0.03484577333, 0.04654217333, 0.06096754667, 0.07537729333, 0.10420592, 0.1752468, 0.2462385333, 0.4213797333, 0.5964676, 1.0279548, 1.459393333", \
            "0.01675537333, 0.01868598667, 0.02555778667, 0.03565218667, 0.04657722667, 0.06096548, 0.07537617333, 0.10417996, 0.1752456, 0.2462853333, 0.4212941333, 0.5964529333, 1.0277452, 1.459422667", \
            "0.01862768, 0.02274306667, 0.02913373333, 0.03814298667, 0.04821686667, 0.06147285333, 0.0753816, 0.10420736, 0.1751854667, 0.2462833333, 0.4213726667, 0.5963521333, 1.028022667, 1.459094667", \
            "0.02271278667, 0.02782177333, 0.03756917333, 0.04610208, 0.05469716, 0.06630906667, 0.07874261333, 0.1052547733, 0.1752493333, 0.2462857333, 0.4213768, 0.5964614667, 1.028044133, 1.459358667", \
            "0.02632346667, 0.03219952, 0.04353252, 0.05442164, 0.06303154667, 0.07346584, 0.08482050667, 0.1092677067, 0.1756746667, 0.2462589333, 0.4213717333, 0.5964293333, 1.028005867, 1.459613333", \
            "0.0336364, 0.04061233333, 0.05470121333, 0.06838989333, 0.079775, 0.0921186, 0.1027497333, 0.1240052133, 0.1833322667, 0.2486249333, 0.4213641333, 0.596436, 1.028011467, 1.459608", \
            "0.04050584, 0.04814592, 0.06399897333, 0.0799308, 0.09328404, 0.1075398267, 0.1201487067, 0.1423488, 0.1968182667, 0.2574273333, 0.4220116, 0.5964705333, 1.027946933, 1.459357333", \
            "0.05509310667, 0.06376576, 0.08220916, 0.10142332, 0.1180316667, 0.136112, 0.1521194667, 0.1799465333, 0.2360557333, 0.2896457333, 0.4377954667, 0.6007336, 1.028056, 1.459605333", \
            "0.06900121333, 0.07846562667, 0.09863521333, 0.1199749333, 0.1388276, 0.1595112, 0.1781553333, 0.2109377333, 0.2758509333, 0.3296785333, 0.4664265333, 0.6184294667, 1.028522667, 1.459381333", \
            "0.09925917333, 0.1098278, 0.1329327867, 0.1575706667, 0.1795212, 0.2042602667, 0.2269978667, 0.2675936, 0.3499537333, 0.4166284, 0.5521469333, 0.6869604, 1.058611867, 1.465218667", \
            "0.114149, 0.1249874667, 0.1491381333, 0.1751412, 0.1983532, 0.2244250667, 0.248582, 0.2921113333, 0.3813953333, 0.4542933333, 0.5990114667, 0.7292865333, 1.085835733, 1.479245333", \
            "0.1290446133, 0.1400673333, 0.1651492, 0.1921398667, 0.2163458667, 0.2436861333, 0.2691356, 0.3151476, 0.4103716, 0.4888268, 0.6438726667, 0.7748349333, 1.118189867, 1.499217333" \
          );
        }
        fall_transition ("nldm_14x14") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0415666, 0.0576227, 0.0938898, 0.130157, 0.212077, 0.293997, 0.479036, 0.664074, 1.08204, 1.29102, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.0012324, 0.00303763, 0.00526239, 0.00748715, 0.0102289, 0.0129707, 0.0184543, 0.0319703, 0.0454863, 0.0788006, 0.112115, 0.194228, 0.276341" \
          );
          values ( \
            "0.004169946667, 0.006086006667, 0.01081981733, 0.01665553333, 0.02249776, 0.02969164, 0.03688668, 0.05126754667, 0.08673564, 0.1221978667, 0.209552, 0.2969469333, 0.5124589333, 0.7278016", \
            "0.004205525333, 0.006085961333, 0.01082227333, 0.01665884, 0.02249565333, 0.02969126667, 0.03688229333, 0.05126682667, 0.08673194667, 0.12219804, 0.2095605333, 0.296996, 0.512322, 0.7277133333", \
            "0.006914562667, 0.008746446667, 0.01222343467, 0.01722165333, 0.02263549333, 0.02968936, 0.03688342667, 0.05126988, 0.08673436, 0.1221774667, 0.2095674667, 0.2969629333, 0.5124489333, 0.7278569333", \
            "0.00925124, 0.01156053867, 0.01602032, 0.02028902667, 0.02488670667, 0.03106338667, 0.03760353333, 0.05132244, 0.08672454667, 0.12219224, 0.2096044, 0.29695, 0.5124537333, 0.7277269333", \
            "0.01131154533, 0.01404049333, 0.01923621333, 0.02430268, 0.02850716, 0.03396196, 0.03988881333, 0.05263645333, 0.08671844, 0.1221692, 0.2095866667, 0.2969548, 0.5123576, 0.72777", \
            "0.01549146667, 0.01895134667, 0.02551333333, 0.03182438667, 0.03715413333, 0.04294741333, 0.04807792, 0.05889564, 0.08934241333, 0.1227059733, 0.2096032, 0.2969786667, 0.5124541333, 0.7277502667", \
            "0.01934557333, 0.02338018667, 0.0310052, 0.03833262667, 0.04450518667, 0.05116372, 0.05713488, 0.06770184, 0.09510882667, 0.12606428, 0.2096333333, 0.2969596, 0.5123393333, 0.7278548", \
            "0.02745586667, 0.03251864, 0.04202301333, 0.05112045333, 0.05878069333, 0.06704594667, 0.07443289333, 0.08748252, 0.11411288, 0.140648, 0.2156596, 0.2980244, 0.5123870667, 0.7278032", \
            "0.03508396, 0.04097097333, 0.05200424, 0.06250993333, 0.07133144, 0.08084544, 0.08936610667, 0.1044179733, 0.1349881333, 0.1605504, 0.2286061333, 0.3052769333, 0.5123445333, 0.7277173333", \
            "0.05129354667, 0.05862694667, 0.0724708, 0.08558741333, 0.09652344, 0.10826764, 0.1187611733, 0.1373128, 0.1750478667, 0.2063906667, 0.2707250667, 0.3370086667, 0.5241134667, 0.729038", \
            "0.0666492, 0.07510922667, 0.09123009333, 0.1065144267, 0.1192214267, 0.13279864, 0.1448930667, 0.166214, 0.2095924, 0.2456665333, 0.3187417333, 0.380852, 0.5514830667, 0.7430470667", \
            "0.09968664, 0.1099798133, 0.1301235333, 0.1494617333, 0.1655134667, 0.182578, 0.1976929333, 0.22412, 0.2774957333, 0.3219002667, 0.4119897333, 0.4867494667, 0.6426116, 0.8099346667", \
            "0.1157404933, 0.1266722667, 0.1484693333, 0.1695113333, 0.1869982667, 0.2055737333, 0.2220081333, 0.2506862667, 0.3083050667, 0.3561238667, 0.4533006667, 0.5339558667, 0.6972933333, 0.8550474667", \
            "0.1316017467, 0.1431014667, 0.1662849333, 0.188888, 0.2076989333, 0.227714, 0.2453417333, 0.2761426667, 0.3377662667, 0.3887348, 0.4922482667, 0.5782602667, 0.7522301333, 0.9047949333" \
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
      capacitance : 0.007291794872;
      rise_capacitance : 0.007292051282;
      fall_capacitance : 0.007291538462;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_rise ("receiver_cap_9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.006408598291, 0.006481213675, 0.006612273504, 0.006835487179, 0.007173145299, 0.007634495726, 0.007993794872, 0.008191589744, 0.008343316239" \
          );
        }
        receiver_capacitance1_fall ("receiver_cap_9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.00593825641, 0.006062991453, 0.006156478632, 0.006233299145, 0.006295076923, 0.006366239316, 0.006432119658, 0.006466683761, 0.006487042735" \
          );
        }
        receiver_capacitance2_rise ("receiver_cap_9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.006566307692, 0.006806376068, 0.007161299145, 0.007379094017, 0.007760735043, 0.008445777778, 0.008475418803, 0.008264222222, 0.008105760684" \
          );
        }
        receiver_capacitance2_fall ("receiver_cap_9") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.664074, 1.08204, 1.5" \
          );
          values ( \
            "0.006197470085, 0.006254444444, 0.006347230769, 0.006484068376, 0.00677391453, 0.00732574359, 0.008527470085, 0.009814034188, 0.009913606838" \
          );
        }
      }
    }
    pin ("X") {
      direction : "output";
      max_capacitance : 1.134102706;
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("nldm_9x8") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00150783, 0.00454712, 0.0137126, 0.0413526, 0.124706, 0.37607, 1.1341" \
          );
          values ( \
            "0.0378594, 0.03916681, 0.04255464, 0.05075473, 0.07110972, 0.1273132, 0.2936322, 0.7936673", \
            "0.03920401, 0.0405123, 0.0438999, 0.05209812, 0.0724487, 0.1286677, 0.2949704, 0.7950226", \
            "0.04238726, 0.04369542, 0.04708244, 0.05527336, 0.07559385, 0.1318252, 0.2981611, 0.7982853", \
            "0.05001733, 0.05131769, 0.05468276, 0.06279611, 0.08297694, 0.1392173, 0.305643, 0.8058495", \
            "0.06387128, 0.06534046, 0.06902796, 0.07747871, 0.09771516, 0.1538329, 0.3204398, 0.8206739", \
            "0.0789833, 0.08078267, 0.08535899, 0.09530303, 0.1165839, 0.1728298, 0.3393958, 0.8398114", \
            "0.09150764, 0.09356234, 0.09899772, 0.1114293, 0.1358335, 0.1926429, 0.3591383, 0.8595248", \
            "0.09346384, 0.09565928, 0.1015665, 0.1156042, 0.1435717, 0.2021379, 0.3685821, 0.8688725", \
            "0.08959284, 0.09188062, 0.09810531, 0.1132058, 0.1441591, 0.2052046, 0.3721367, 0.8726561" \
          );
        }
        cell_fall ("nldm_9x8") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00150783, 0.00454712, 0.0137126, 0.0413526, 0.124706, 0.37607, 1.1341" \
          );
          values ( \
            "0.05430111, 0.05553607, 0.05876348, 0.06636396, 0.08268561, 0.1182344, 0.2115771, 0.4889394", \
            "0.05573321, 0.05696777, 0.06019485, 0.06780253, 0.08413616, 0.1196957, 0.2130247, 0.4903883", \
            "0.05938963, 0.06061925, 0.06383535, 0.07142414, 0.08775073, 0.1233169, 0.2166568, 0.4940084", \
            "0.06847706, 0.06970251, 0.0729064, 0.08046186, 0.0967426, 0.1323165, 0.2256826, 0.50305", \
            "0.09002896, 0.09124265, 0.09441016, 0.1018768, 0.118086, 0.1537119, 0.2471347, 0.5245771", \
            "0.1280162, 0.129406, 0.1329969, 0.1412644, 0.1586733, 0.1956313, 0.2892219, 0.5665149", \
            "0.1850644, 0.1866799, 0.1908885, 0.2006081, 0.2206813, 0.2607661, 0.3561536, 0.6335132", \
            "0.2345804, 0.2363323, 0.2409335, 0.2516465, 0.2738432, 0.316961, 0.4138155, 0.6915618", \
            "0.2778364, 0.2796807, 0.2845693, 0.2960213, 0.3198608, 0.365745, 0.4643684, 0.7418688" \
          );
        }
        rise_transition ("nldm_9x8") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00150783, 0.00454712, 0.0137126, 0.0413526, 0.124706, 0.37607, 1.1341" \
          );
          values ( \
            "0.01304168667, 0.01443396, 0.01836493333, 0.02956698667, 0.06414045333, 0.1727214667, 0.5030309333, 1.498836", \
            "0.01304168533, 0.01443406667, 0.01836529333, 0.02956704, 0.06414004, 0.1727221333, 0.5029709333, 1.498938667", \
            "0.01304176, 0.01443542667, 0.01836537333, 0.0295722, 0.06414166667, 0.1727482667, 0.5030313333, 1.499017333", \
            "0.01305544, 0.01445484, 0.01839937333, 0.02963496, 0.06418385333, 0.172744, 0.502974, 1.499012", \
            "0.01563506667, 0.01703602667, 0.02083736, 0.03151228, 0.06492272, 0.1727854667, 0.5030248, 1.498485333", \
            "0.01999293333, 0.02179896, 0.0263584, 0.03685049333, 0.06805366667, 0.1737468, 0.5030665333, 1.499002667", \
            "0.02681278667, 0.02870126667, 0.0341484, 0.04679698667, 0.07586390667, 0.1761113333, 0.5037958667, 1.499128", \
            "0.033382, 0.03519329333, 0.0407682, 0.05515184, 0.08517390667, 0.1801242667, 0.5050434667, 1.499108", \
            "0.03937345333, 0.04107910667, 0.04660145333, 0.06191394667, 0.09410869333, 0.1853342667, 0.5066608, 1.499782667" \
          );
        }
        fall_transition ("nldm_9x8") {
          index_1 ( \
            "0.005, 0.0112939, 0.0255105, 0.0576227, 0.130157, 0.293997, 0.664074, 1.08204, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00150783, 0.00454712, 0.0137126, 0.0413526, 0.124706, 0.37607, 1.1341" \
          );
          values ( \
            "0.01380386667, 0.01503476, 0.01823925333, 0.02589497333, 0.044155, 0.09457845333, 0.254274, 0.7504634667", \
            "0.01380325333, 0.01503478667, 0.01823988, 0.02589494667, 0.04415088, 0.09459794667, 0.2542954667, 0.7503798667", \
            "0.01380349333, 0.01503485333, 0.01823957333, 0.02589632, 0.04416149333, 0.09460077333, 0.2542945333, 0.7504361333", \
            "0.01380386667, 0.015035, 0.0182442, 0.02591810667, 0.04419541333, 0.09459889333, 0.2542921333, 0.7504352", \
            "0.01410477333, 0.01533182667, 0.01854446667, 0.02624852, 0.04449094667, 0.09473598667, 0.2543109333, 0.7504716", \
            "0.01969088, 0.02094677333, 0.02422613333, 0.03190021333, 0.04965361333, 0.09786970667, 0.2548157333, 0.7504369333", \
            "0.02870068, 0.0300732, 0.03375264, 0.04230696, 0.06054714667, 0.10665736, 0.2590993333, 0.7510994667", \
            "0.03589093333, 0.03732129333, 0.04126358667, 0.05059534667, 0.0700386, 0.11503592, 0.2625713333, 0.7526174667", \
            "0.04191497333, 0.0433828, 0.04749314667, 0.05740485333, 0.07802213333, 0.1229316267, 0.2663633333, 0.7539841333" \
          );
        }
      }
    }
  }
}
