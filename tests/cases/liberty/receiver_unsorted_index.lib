/* read-back case: a receiver curve whose index falls */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  capacitive_load_unit (1.0, "pf");
  voltage_map ("VGND", 0.0);
  voltage_map ("VNB", 0.0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  lu_table_template ("nldm_2x3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell ("sky130_fd_sc_hd__inv_2") {
    area : 4.6368;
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
      capacitance : 0.00452;
      rise_capacitance : 0.00468;
      fall_capacitance : 0.00436;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      receiver_capacitance () {
        receiver_capacitance1_rise ("receiver_cap_3") {
          index_1 ("0.01, 0.2, 1.5");
          values ("0.0041, 0.0043, 0.0047");
        }
        receiver_capacitance1_fall ("receiver_cap_3") {
          index_1 ("0.01, 1.5, 0.2");
          values ("0.0035, 0.0036, 0.0039");
        }
        receiver_capacitance2_rise ("receiver_cap_3") {
          index_1 ("0.01, 0.2, 1.5");
          values ("0.0045, 0.0046, 0.0044");
        }
        receiver_capacitance2_fall ("receiver_cap_3") {
          index_1 ("0.01, 0.2, 1.5");
          values ("0.0039, 0.0040, 0.0042");
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.3;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("nldm_2x3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.02, 0.3");
          values ("0.021, 0.112, 1.41", \
                  "0.095, 0.251, 1.63");
        }
        rise_transition ("nldm_2x3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.02, 0.3");
          values ("0.018, 0.201, 2.87", \
                  "0.102, 0.264, 2.91");
        }
        cell_fall ("nldm_2x3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.02, 0.3");
          values ("0.017, 0.078, 0.93", \
                  "0.051, 0.187, 1.12");
        }
        fall_transition ("nldm_2x3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.02, 0.3");
          values ("0.011, 0.119, 1.67", \
                  "0.063, 0.158, 1.70");
        }
      }
    }
  }
}
