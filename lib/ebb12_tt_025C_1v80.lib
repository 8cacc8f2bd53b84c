/* Written by python3 -m ebb.characterise; do not edit. */
library (ebb12_tt_025C_1v80) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map (VDD, 1.8);
  voltage_map (VSS, 0);
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : tt_025C_1v80;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 1.5;
  lu_table_template (delay_x1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
  }
  power_lut_template (energy_x1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
  }
  lu_table_template (delay_x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
  }
  power_lut_template (energy_x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
  }
  cell (INV_X1) {
    area : 5.6304;
    cell_leakage_power : 0.165018;
    leakage_power () {
      when : "!A";
      value : 0.00199629;
    }
    leakage_power () {
      when : "A";
      value : 0.32804;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00226017;
      rise_capacitance : 0.00226043;
      fall_capacitance : 0.0022599;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0206257, 0.0317543, 0.0739689, 0.22578, 0.707531", \
            "0.0323348, 0.043003, 0.085105, 0.237376, 0.719391", \
            "0.0582005, 0.0784051, 0.12985, 0.281083, 0.763185", \
            "0.109458, 0.142022, 0.233736, 0.425768, 0.904714", \
            "0.22662, 0.273952, 0.411487, 0.735999, 1.31951" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0180214, 0.0334509, 0.0951488, 0.321341, 1.04103", \
            "0.0216482, 0.0344932, 0.0951656, 0.321345, 1.04103", \
            "0.0434626, 0.0592234, 0.10565, 0.321417, 1.04106", \
            "0.0802047, 0.108543, 0.183101, 0.357053, 1.04114", \
            "0.160711, 0.199344, 0.318284, 0.580551, 1.13506" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0133377, 0.0190601, 0.0409984, 0.120572, 0.373444", \
            "0.0199237, 0.0279768, 0.0506951, 0.130417, 0.383345", \
            "0.0236341, 0.0392513, 0.0797598, 0.166886, 0.41972", \
            "0.00866025, 0.0356305, 0.107196, 0.258831, 0.536754", \
            "-0.0679217, -0.0245694, 0.0930375, 0.347564, 0.8084" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00832945, 0.0154794, 0.0440735, 0.148996, 0.482861", \
            "0.0139243, 0.0194849, 0.0444442, 0.149014, 0.482868", \
            "0.02982, 0.0402856, 0.0675524, 0.152979, 0.482949", \
            "0.0651765, 0.0827843, 0.129751, 0.231083, 0.498271", \
            "0.146035, 0.174316, 0.24959, 0.414658, 0.722507" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00600365, 0.00620571, 0.00643015, 0.00653518, 0.00656657", \
            "0.0058308, 0.00592053, 0.00617007, 0.00641595, 0.00652193", \
            "0.00636695, 0.00626952, 0.00613735, 0.00624987, 0.00642066", \
            "0.00897053, 0.00859049, 0.00785478, 0.00696987, 0.00657324", \
            "0.0175701, 0.0166625, 0.01474, 0.0119924, 0.00921621" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-0.000655407, -0.0005244, -0.000411344, -0.00036852, -0.000356131", \
            "-0.000957418, -0.000795892, -0.000553973, -0.00041808, -0.000372452", \
            "-0.000794764, -0.000838457, -0.000718157, -0.000509336, -0.000405242", \
            "0.00156631, 0.000984172, 0.000100778, -0.000285881, -0.000338194", \
            "0.0100869, 0.00884578, 0.00592245, 0.00248394, 0.000836781" \
          );
        }
      }
    }
  }
  cell (BUF_X2) {
    area : 9.384;
    cell_leakage_power : 0.495053;
    leakage_power () {
      when : "!A";
      value : 0.658075;
    }
    leakage_power () {
      when : "A";
      value : 0.332031;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00264042;
      rise_capacitance : 0.00264067;
      fall_capacitance : 0.00264016;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0505995, 0.0628446, 0.105957, 0.258189, 0.740052", \
            "0.0600127, 0.0721576, 0.115148, 0.267518, 0.749453", \
            "0.0842203, 0.0970785, 0.140195, 0.292613, 0.774769", \
            "0.102218, 0.118634, 0.163803, 0.316322, 0.798646", \
            "0.0765132, 0.0990321, 0.154863, 0.310563, 0.793741" \
          );
        }
        rise_transition (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0176241, 0.0318427, 0.0922521, 0.318299, 1.03799", \
            "0.0176764, 0.0319324, 0.092257, 0.318305, 1.038", \
            "0.0214229, 0.0344762, 0.0930633, 0.318343, 1.03801", \
            "0.0309965, 0.043799, 0.0968041, 0.319885, 1.03827", \
            "0.0459581, 0.0637345, 0.113335, 0.325546, 1.04053" \
          );
        }
        cell_fall (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0660781, 0.0768472, 0.105721, 0.188399, 0.441565", \
            "0.0767157, 0.0874215, 0.116281, 0.198983, 0.452165", \
            "0.118976, 0.130218, 0.159676, 0.242642, 0.495839", \
            "0.200136, 0.214892, 0.251471, 0.339295, 0.593057", \
            "0.350128, 0.368793, 0.416189, 0.51604, 0.771378" \
          );
        }
        fall_transition (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0156573, 0.0237704, 0.0510214, 0.151371, 0.483838", \
            "0.0157117, 0.0238661, 0.0511108, 0.151389, 0.483844", \
            "0.0180655, 0.0258921, 0.052141, 0.151832, 0.483946", \
            "0.028504, 0.0378096, 0.0636674, 0.157238, 0.485089", \
            "0.0436731, 0.0549384, 0.0853116, 0.170862, 0.4888" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.00948136, 0.00985876, 0.0105609, 0.0109541, 0.0110641", \
            "0.00915482, 0.00947573, 0.0101235, 0.010596, 0.0107444", \
            "0.00903188, 0.00912958, 0.0095126, 0.010138, 0.0104419", \
            "0.0109157, 0.0107927, 0.0107753, 0.0112431, 0.0116885", \
            "0.0195345, 0.0190827, 0.0185134, 0.0184727, 0.0187901" \
          );
        }
        fall_power (energy_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0176685, 0.0180499, 0.0186284, 0.0189067, 0.0189855", \
            "0.0172383, 0.0175791, 0.0181473, 0.0184553, 0.0185475", \
            "0.0173103, 0.0174732, 0.01798, 0.0184305, 0.0186098", \
            "0.0201281, 0.01977, 0.0199056, 0.0203384, 0.0206072", \
            "0.0295312, 0.0284703, 0.0277173, 0.027851, 0.0281231" \
          );
        }
      }
    }
  }
  cell (TIE_X1) {
    area : 9.384;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
