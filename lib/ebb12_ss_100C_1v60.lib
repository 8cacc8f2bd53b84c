/* Written by python3 -m ebb.characterise; do not edit. */
/* INV_X1 from build/extracted/INV_X1.spice, sha256 a8bbe00ece4b */
/* BUF_X2 from build/extracted/BUF_X2.spice, sha256 aa9c1583a6ed */
/* TIE_X1 from build/extracted/TIE_X1.spice, sha256 e6fba142e789 */
/* DFF_X1 from build/extracted/DFF_X1.spice, sha256 fa2271dc9986 */
/* RETDFF2P_X1 from build/extracted/RETDFF2P_X1.spice, sha256 40c50f89bce1 */
library (ebb12_ss_100C_1v60) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  voltage_map (VDD, 1.6);
  voltage_map (VSS, 0);
  voltage_map (VDDB, 1.6);
  operating_conditions (ss_100C_1v60) {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : ss_100C_1v60;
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
  lu_table_template (constraint) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.15, 1.5");
    index_2 ("0.01, 0.15, 1.5");
  }
  lu_table_template (pulse) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.15, 1.5");
  }
  power_lut_template (energy_input) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
  }
  cell (INV_X1) {
    area : 5.6304;
    cell_leakage_power : 1.01495;
    leakage_power () {
      when : "!A";
      value : 0.0139465;
    }
    leakage_power () {
      when : "A";
      value : 2.01596;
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
      capacitance : 0.00222806;
      rise_capacitance : 0.0022288;
      fall_capacitance : 0.00222732;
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
            "0.0274455, 0.0418925, 0.0969871, 0.296466, 0.930252", \
            "0.0389598, 0.0531892, 0.108694, 0.308646, 0.942622", \
            "0.0693723, 0.0933579, 0.153924, 0.353839, 0.988132", \
            "0.111457, 0.156895, 0.272394, 0.500613, 1.13391", \
            "0.173307, 0.244738, 0.44348, 0.853812, 1.55565" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0244008, 0.0445175, 0.12494, 0.419797, 1.35796", \
            "0.025806, 0.0445613, 0.124956, 0.419801, 1.35797", \
            "0.051999, 0.0681042, 0.130053, 0.419871, 1.35798", \
            "0.102947, 0.136056, 0.213644, 0.439033, 1.35805", \
            "0.192976, 0.250072, 0.399492, 0.674717, 1.40597" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0199749, 0.0289077, 0.0632512, 0.18799, 0.584468", \
            "0.0304659, 0.0398602, 0.074587, 0.199574, 0.596135", \
            "0.0504313, 0.0691646, 0.116778, 0.242276, 0.638934", \
            "0.0753801, 0.109626, 0.197994, 0.378145, 0.776181", \
            "0.0949504, 0.15343, 0.305986, 0.621678, 1.16914" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0136618, 0.0250417, 0.070676, 0.238061, 0.770675", \
            "0.0164849, 0.0259811, 0.0707051, 0.238075, 0.77068", \
            "0.0353305, 0.0477994, 0.0825023, 0.238273, 0.770739", \
            "0.0750599, 0.0967655, 0.153977, 0.282396, 0.770931", \
            "0.16031, 0.197008, 0.291311, 0.49257, 0.893302" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00494228, 0.00506279, 0.00516536, 0.00520464, 0.00521479", \
            "0.00472619, 0.00484214, 0.00503304, 0.00515495, 0.00519629", \
            "0.00478403, 0.00478782, 0.00485985, 0.00503646, 0.00514347", \
            "0.00557286, 0.00543224, 0.0051921, 0.00504131, 0.0050891", \
            "0.00847197, 0.00806678, 0.0072714, 0.00626529, 0.00555559" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-0.000372003, -0.000280785, -0.000208405, -0.00018238, -0.000176335", \
            "-0.000639448, -0.000493835, -0.000308695, -0.000214327, -0.000185961", \
            "-0.00076485, -0.000697026, -0.000496208, -0.0002982, -0.000215902", \
            "-0.000146531, -0.000295322, -0.000428967, -0.000358149, -0.00025134", \
            "0.00267189, 0.00215399, 0.00116681, 0.000322514, 2.40069e-06" \
          );
        }
      }
    }
  }
  cell (BUF_X2) {
    area : 9.384;
    cell_leakage_power : 3.04218;
    leakage_power () {
      when : "!A";
      value : 4.04261;
    }
    leakage_power () {
      when : "A";
      value : 2.04174;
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
      capacitance : 0.00260808;
      rise_capacitance : 0.00260851;
      fall_capacitance : 0.00260764;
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
            "0.0760358, 0.0931139, 0.150329, 0.350441, 0.984385", \
            "0.0868923, 0.103904, 0.161091, 0.361285, 0.995231", \
            "0.125939, 0.14312, 0.200197, 0.400688, 1.03486", \
            "0.192764, 0.214015, 0.274216, 0.475412, 1.10961", \
            "0.276294, 0.30651, 0.377969, 0.580932, 1.21616" \
          );
        }
        rise_transition (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0253729, 0.0439192, 0.121858, 0.416181, 1.35436", \
            "0.0254588, 0.0440026, 0.121868, 0.416183, 1.35436", \
            "0.0276074, 0.0453368, 0.122152, 0.416248, 1.35438", \
            "0.0394369, 0.0558181, 0.127009, 0.417378, 1.35446", \
            "0.0606666, 0.0801833, 0.142991, 0.421497, 1.35634" \
          );
        }
        cell_fall (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0959055, 0.111397, 0.154371, 0.282464, 0.679314", \
            "0.106788, 0.122239, 0.165227, 0.293339, 0.690194", \
            "0.151559, 0.166878, 0.209979, 0.338278, 0.735235", \
            "0.248418, 0.267648, 0.316912, 0.44922, 0.845997", \
            "0.381288, 0.407117, 0.470454, 0.613749, 1.01289" \
          );
        }
        fall_transition (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0227395, 0.0350657, 0.0783608, 0.240217, 0.771604", \
            "0.0228329, 0.0351919, 0.0784209, 0.240221, 0.771608", \
            "0.0232165, 0.0356818, 0.0788731, 0.240376, 0.771668", \
            "0.0350284, 0.0477227, 0.088927, 0.244567, 0.77188", \
            "0.0564225, 0.071838, 0.114068, 0.258246, 0.776817" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.00780824, 0.00812329, 0.00860728, 0.00882682, 0.00888008", \
            "0.00757279, 0.00786893, 0.00834657, 0.00859337, 0.00864838", \
            "0.00721759, 0.00738448, 0.00779379, 0.00817572, 0.00831225", \
            "0.00756701, 0.00760048, 0.00781187, 0.00821909, 0.00847593", \
            "0.0101954, 0.0100585, 0.00998217, 0.0102454, 0.0105344" \
          );
        }
        fall_power (energy_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0139845, 0.0143431, 0.014853, 0.0150857, 0.0151494", \
            "0.0137084, 0.0140522, 0.0145616, 0.0148063, 0.0148731", \
            "0.0134118, 0.0136679, 0.0141586, 0.0145152, 0.0146387", \
            "0.0140117, 0.0140579, 0.0143917, 0.0148299, 0.0150596", \
            "0.0171224, 0.016806, 0.0167722, 0.0170949, 0.0173864" \
          );
        }
      }
    }
  }
  cell (TIE_X1) {
    area : 7.5072;
    cell_leakage_power : 1.11022e-08;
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
  cell (DFF_X1) {
    area : 41.2896;
    cell_leakage_power : 1.7481;
    leakage_power () {
      when : "!CLK & !D & !Q";
      value : 2.61032;
    }
    leakage_power () {
      when : "!CLK & !D & Q";
      value : 0.837598;
    }
    leakage_power () {
      when : "!CLK & D & !Q";
      value : 2.85752;
    }
    leakage_power () {
      when : "!CLK & D & Q";
      value : 0.686221;
    }
    leakage_power () {
      when : "CLK & !D & !Q";
      value : 2.50836;
    }
    leakage_power () {
      when : "CLK & !D & Q";
      value : 0.806591;
    }
    leakage_power () {
      when : "CLK & D & !Q";
      value : 2.88925;
    }
    leakage_power () {
      when : "CLK & D & Q";
      value : 0.788903;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00191892;
      rise_capacitance : 0.00192049;
      fall_capacitance : 0.00191735;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0140259, 0.0140245, 0.0137572, 0.013482, 0.0140127");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0219667, 0.02179, 0.0215316, 0.021311, 0.0219689");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.219792, 0.251237, 2.5");
        }
        fall_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.399479, 0.403906, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00202863;
      rise_capacitance : 0.00202883;
      fall_capacitance : 0.00202842;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.010901, 0.0108087, 0.0106978, 0.0106945, 0.0114074");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0174331, 0.0173021, 0.0171871, 0.0171939, 0.0180744");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000431226, 0.000285143, 0.000139481, 0.000310074, 0.00138299");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00527903, 0.00506704, 0.00497631, 0.00518434, 0.00616811");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.182031, 0.229036, 0.461947", \
            "0.116471, 0.167187, 0.400098", \
            "-0.018099, 0.0276693, 0.234701" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.139062, 0.198437, 0.653906", \
            "0.0883464, 0.147721, 0.598014", \
            "-0.129036, -0.0708984, 0.363867" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.05625, -0.108203, -0.294531", \
            "-0.0191406, -0.0698568, -0.251009", \
            "0.0740234, 0.0257813, -0.160547" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.0132813, -0.0726563, -0.403906", \
            "0.028776, -0.028125, -0.369727", \
            "0.230632, 0.17002, -0.192285" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.399967, 0.419359, 0.47932, 0.680624, 1.31496", \
            "0.411471, 0.430877, 0.490837, 0.692125, 1.32646", \
            "0.452838, 0.472281, 0.532289, 0.733522, 1.36785", \
            "0.553727, 0.573175, 0.633201, 0.834495, 1.46874", \
            "0.702409, 0.721899, 0.781945, 0.983247, 1.61752" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.03933, 0.0568307, 0.130077, 0.421086, 1.35857", \
            "0.0394486, 0.0569363, 0.130098, 0.421088, 1.35858", \
            "0.0395028, 0.0570719, 0.130335, 0.421112, 1.35859", \
            "0.0395134, 0.0570751, 0.130306, 0.421355, 1.35866", \
            "0.0396564, 0.0571821, 0.130359, 0.421401, 1.35866" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.501775, 0.520966, 0.573395, 0.711184, 1.10953", \
            "0.513233, 0.532427, 0.584861, 0.72265, 1.12099", \
            "0.554618, 0.573807, 0.626382, 0.764137, 1.16241", \
            "0.656021, 0.675216, 0.727821, 0.865732, 1.2639", \
            "0.80462, 0.82385, 0.876458, 1.01435, 1.41255" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0370478, 0.0507482, 0.0954616, 0.251013, 0.775159", \
            "0.0371306, 0.050859, 0.0955131, 0.251027, 0.775163", \
            "0.0371512, 0.0509358, 0.095837, 0.251152, 0.775195", \
            "0.0371659, 0.0509485, 0.0959002, 0.251658, 0.775338", \
            "0.0371919, 0.0509605, 0.0959412, 0.251665, 0.775344" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0144119, 0.0145517, 0.014785, 0.0150269, 0.0151531", \
            "0.0144202, 0.0145554, 0.0147851, 0.0150279, 0.0151551", \
            "0.0144027, 0.0145202, 0.0147407, 0.0149877, 0.0151172", \
            "0.0143619, 0.0144398, 0.0146175, 0.0148782, 0.0150122", \
            "0.0143169, 0.014374, 0.0145346, 0.0147978, 0.0149303" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0175244, 0.0176229, 0.0179064, 0.0181049, 0.0183898", \
            "0.0173774, 0.0174874, 0.0177567, 0.018016, 0.0181576", \
            "0.0173438, 0.0174526, 0.0177209, 0.0179759, 0.0181143", \
            "0.0174522, 0.0175545, 0.017821, 0.0180667, 0.0182061", \
            "0.0177124, 0.0178046, 0.0180572, 0.0182972, 0.0184364" \
          );
        }
      }
    }
  }
  cell (RETDFF2P_X1) {
    area : 86.3328;
    cell_leakage_power : 1.84847;
    leakage_power () {
      when : "!CLK & !D & !SAVE & !RESTORE & !Q";
      value : 2.78861;
    }
    leakage_power () {
      when : "!CLK & !D & !SAVE & !RESTORE & Q";
      value : 0.859032;
    }
    leakage_power () {
      when : "!CLK & D & !SAVE & !RESTORE & !Q";
      value : 3.0358;
    }
    leakage_power () {
      when : "!CLK & D & !SAVE & !RESTORE & Q";
      value : 0.707657;
    }
    leakage_power () {
      when : "CLK & !D & !SAVE & !RESTORE & !Q";
      value : 2.68934;
    }
    leakage_power () {
      when : "CLK & !D & !SAVE & !RESTORE & Q";
      value : 0.82739;
    }
    leakage_power () {
      when : "CLK & D & !SAVE & !RESTORE & !Q";
      value : 3.07023;
    }
    leakage_power () {
      when : "CLK & D & !SAVE & !RESTORE & Q";
      value : 0.809705;
    }
    retention_cell : "ret2p";
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pg_pin (VDDB) {
      pg_type : backup_power;
      voltage_name : VDDB;
    }
    statetable ("CLK D SAVE RESTORE", "IQ BAL") {
      table : "R H L L : - - : H N, \
               R L L L : - - : L N, \
               R H H L : - - : H H, \
               R L H L : - - : L L, \
               ~R - L L : - - : N N, \
               ~R - H L : L - : L L, \
               ~R - H L : H - : H H, \
               L - L H : - L : L N, \
               L - L H : - H : H N, \
               L - H H : - L : L L, \
               L - H H : - H : H H";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00189541;
      rise_capacitance : 0.0018974;
      fall_capacitance : 0.00189343;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0142757, 0.0143613, 0.0140662, 0.0137641, 0.0142388");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0208816, 0.0207166, 0.0204553, 0.0201999, 0.0209441");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.438542, 0.437305, 2.5");
        }
        fall_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.407292, 0.38562, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00186429;
      rise_capacitance : 0.00186482;
      fall_capacitance : 0.00186376;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0108207, 0.0107375, 0.0106417, 0.0106693, 0.0114319");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0167787, 0.016662, 0.016648, 0.0165803, 0.017469");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000563882, 0.000430655, 0.000301959, 0.000485581, 0.00157199");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00491112, 0.00471924, 0.00464186, 0.0048588, 0.00585129");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.139062, 0.188542, 0.416276", \
            "0.0821615, 0.131641, 0.359375", \
            "-0.0265299, 0.0204753, 0.222331" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.139062, 0.198437, 0.64873", \
            "0.0883464, 0.146484, 0.591602", \
            "-0.118685, -0.0605469, 0.363867" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.0523438, -0.104297, -0.280273", \
            "-0.0152344, -0.0659505, -0.241927", \
            "0.0675781, 0.0205729, -0.160579" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.0171875, -0.0765625, -0.418164", \
            "0.0261068, -0.0307943, -0.377572", \
            "0.222786, 0.160937, -0.201367" \
          );
        }
      }
    }
    pin (SAVE) {
      direction : input;
      capacitance : 0.00161618;
      rise_capacitance : 0.00162083;
      fall_capacitance : 0.00161154;
      max_transition : 1.5;
      related_power_pin : VDDB;
      related_ground_pin : VSS;
      retention_pin (save, "0");
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("-0.000973577, -0.000935678, -0.000946183, -0.00097389, -0.00101398");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000927066, 0.000856522, 0.000970792, 0.000975129, 0.000979097");
        }
      }
    }
    pin (RESTORE) {
      direction : input;
      capacitance : 0.0042679;
      rise_capacitance : 0.00430048;
      fall_capacitance : 0.00423532;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (restore, "0");
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000173457, 0.000292438, 5.89516e-05, 3.78941e-05, 0.000886624");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0102392, 0.00993614, 0.00977534, 0.00970105, 0.0107441");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      power_down_function : "!VDD + VSS";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.600456, 0.623919, 0.689945, 0.893381, 1.52901", \
            "0.61206, 0.635532, 0.701569, 0.90499, 1.54062", \
            "0.653789, 0.677313, 0.743457, 0.946807, 1.58238", \
            "0.751109, 0.77459, 0.840753, 1.04412, 1.67963", \
            "0.89267, 0.916161, 0.982327, 1.18555, 1.82101" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0527829, 0.0703965, 0.139447, 0.423838, 1.36031", \
            "0.052886, 0.0704897, 0.139487, 0.423839, 1.36031", \
            "0.0530208, 0.0707213, 0.139854, 0.423898, 1.36033", \
            "0.0530512, 0.0707248, 0.139865, 0.424114, 1.36039", \
            "0.0530829, 0.0707944, 0.139895, 0.424092, 1.3604" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.618876, 0.641267, 0.701614, 0.850009, 1.25202", \
            "0.630334, 0.652724, 0.713077, 0.861473, 1.26348", \
            "0.671786, 0.694154, 0.754574, 0.903004, 1.30497", \
            "0.770437, 0.792843, 0.853241, 1.00186, 1.40372", \
            "0.91349, 0.935896, 0.996293, 1.14496, 1.54681" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0458663, 0.0616978, 0.109087, 0.262726, 0.778159", \
            "0.0459659, 0.0617846, 0.109143, 0.262744, 0.778161", \
            "0.0459701, 0.0618662, 0.109429, 0.262951, 0.778184", \
            "0.0460034, 0.0618671, 0.10941, 0.263493, 0.778296", \
            "0.0459954, 0.0619075, 0.10947, 0.263428, 0.778277" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0181584, 0.0196207, 0.0217107, 0.0222048, 0.0223756", \
            "0.0182363, 0.0196815, 0.0217294, 0.0222151, 0.0223853", \
            "0.0184964, 0.0198661, 0.0217514, 0.0222086, 0.0223803", \
            "0.0197763, 0.0206707, 0.0218263, 0.0221981, 0.0223718", \
            "0.0217709, 0.0218701, 0.0220513, 0.0222929, 0.0224678" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0259009, 0.0265327, 0.026802, 0.0269155, 0.0271583", \
            "0.025631, 0.0261557, 0.026496, 0.0268166, 0.0270013", \
            "0.0258053, 0.0261583, 0.0264818, 0.0267888, 0.0269739", \
            "0.0261863, 0.0262935, 0.0265523, 0.0268484, 0.0270327", \
            "0.026479, 0.0265285, 0.0267492, 0.0270328, 0.0272161" \
          );
        }
      }
      timing () {
        related_pin : "RESTORE";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.645141, 0.668656, 0.734359, 0.93761, 1.57364", \
            "0.658699, 0.682218, 0.747932, 0.951162, 1.5872", \
            "0.700077, 0.723666, 0.789479, 0.992669, 1.62865", \
            "0.765476, 0.789064, 0.854858, 1.0581, 1.6941", \
            "0.84768, 0.871183, 0.936896, 1.14011, 1.77617" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0528025, 0.0702732, 0.138842, 0.423637, 1.36025", \
            "0.0529336, 0.0703754, 0.138886, 0.42364, 1.36025", \
            "0.0530623, 0.0706961, 0.139227, 0.423678, 1.36027", \
            "0.0530322, 0.0706259, 0.139215, 0.423953, 1.36034", \
            "0.052901, 0.0704854, 0.139141, 0.424003, 1.36033" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.414844, 0.43704, 0.49723, 0.645591, 1.04741", \
            "0.425815, 0.44801, 0.508208, 0.656612, 1.05848", \
            "0.458787, 0.480936, 0.541195, 0.689566, 1.09141", \
            "0.550023, 0.572135, 0.632448, 0.781091, 1.18279", \
            "0.717841, 0.740233, 0.801143, 0.950581, 1.35202" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0454626, 0.0607634, 0.108507, 0.26276, 0.778176", \
            "0.045537, 0.0608386, 0.108558, 0.262777, 0.778179", \
            "0.0456308, 0.0609763, 0.108978, 0.263025, 0.778216", \
            "0.0458128, 0.0611754, 0.109192, 0.263547, 0.778334", \
            "0.0472466, 0.0626616, 0.110526, 0.264116, 0.777969" \
          );
        }
      }
      internal_power () {
        related_pin : "RESTORE";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0203498, 0.0218823, 0.0239322, 0.0250003, 0.0272997", \
            "0.0199202, 0.0216223, 0.0234282, 0.0239325, 0.0243866", \
            "0.0202833, 0.0217166, 0.0235111, 0.023911, 0.0243646", \
            "0.0219819, 0.0227378, 0.0236231, 0.0239474, 0.0244189", \
            "0.0236091, 0.0236517, 0.0237624, 0.0239898, 0.0243184" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0242737, 0.0247823, 0.0226321, 0.0236377, 0.0125817", \
            "0.0253333, 0.0254214, 0.0254797, 0.0255372, 0.0254073", \
            "0.0253705, 0.0254379, 0.0256326, 0.0257869, 0.0257697", \
            "0.0251997, 0.0252358, 0.0254173, 0.0255744, 0.0255534", \
            "0.025394, 0.0254075, 0.0255575, 0.0257431, 0.0257289" \
          );
        }
      }
    }
  }
}
