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
            "0.00494228, 0.00506279, 0.00516536, 0.00520449, 0.00521349", \
            "0.00472619, 0.00484214, 0.00503304, 0.00515482, 0.00519504", \
            "0.00478403, 0.00478782, 0.00485985, 0.00503638, 0.0051424", \
            "0.00557286, 0.00543224, 0.0051921, 0.00504129, 0.00508845", \
            "0.00847197, 0.00806678, 0.0072714, 0.00626529, 0.00555543" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-0.000372003, -0.000280785, -0.000208405, -0.00018238, -0.000176335", \
            "-0.000639448, -0.000493835, -0.000308695, -0.000214327, -0.000185961", \
            "-0.00076485, -0.000697026, -0.000496208, -0.0002982, -0.000215902", \
            "-0.000146519, -0.000295305, -0.000428837, -0.000357985, -0.000247408", \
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
            "0.00780824, 0.00812329, 0.00860727, 0.00882648, 0.00887735", \
            "0.00757279, 0.00786893, 0.00834657, 0.00859304, 0.00864568", \
            "0.00721759, 0.00738448, 0.00779379, 0.00817543, 0.00830965", \
            "0.00756703, 0.0076005, 0.0078119, 0.00821907, 0.00847435", \
            "0.0101954, 0.0100585, 0.00998217, 0.0102454, 0.0105335" \
          );
        }
        fall_power (energy_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0139845, 0.0143431, 0.014853, 0.0150857, 0.0151494", \
            "0.0137083, 0.0140522, 0.0145616, 0.0148063, 0.0148731", \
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
      capacitance : 0.00191699;
      rise_capacitance : 0.00191795;
      fall_capacitance : 0.00191604;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0141091, 0.0140351, 0.013763, 0.0134847, 0.0140116");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.021934, 0.0217728, 0.0215164, 0.0213463, 0.0219586");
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
      capacitance : 0.00202831;
      rise_capacitance : 0.00202883;
      fall_capacitance : 0.00202779;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0109005, 0.0108082, 0.0106971, 0.010693, 0.0114049");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0174006, 0.0172698, 0.0171255, 0.0171698, 0.0179965");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000430011, 0.000283898, 0.000138158, 0.000308579, 0.0013812");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00527878, 0.00506678, 0.00497602, 0.00518396, 0.00616766");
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
            "0.0143337, 0.0145106, 0.0147711, 0.0150141, 0.0151393", \
            "0.0143415, 0.0145143, 0.014771, 0.0150149, 0.0151411", \
            "0.0143253, 0.0144801, 0.0147264, 0.0149747, 0.0151034", \
            "0.014314, 0.0144144, 0.0146072, 0.0148696, 0.0150037", \
            "0.0143064, 0.0143653, 0.0145285, 0.014794, 0.0149268" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0173302, 0.0174663, 0.0177447, 0.0180061, 0.0181461", \
            "0.0173295, 0.0174613, 0.0177397, 0.0179999, 0.0181409", \
            "0.0173097, 0.0174349, 0.017712, 0.0179692, 0.0181077", \
            "0.0174287, 0.017538, 0.017812, 0.0180609, 0.0182016", \
            "0.0176959, 0.0177902, 0.0180472, 0.0182912, 0.0184317" \
          );
        }
      }
    }
  }
  cell (RETDFF2P_X1) {
    area : 86.3328;
    cell_leakage_power : 1.79991;
    leakage_power () {
      when : "!CLK & !D & !SAVE & !RESTORE & !Q";
      value : 2.68256;
    }
    leakage_power () {
      when : "!CLK & !D & !SAVE & !RESTORE & Q";
      value : 0.867958;
    }
    leakage_power () {
      when : "!CLK & D & !SAVE & !RESTORE & !Q";
      value : 2.92976;
    }
    leakage_power () {
      when : "!CLK & D & !SAVE & !RESTORE & Q";
      value : 0.716584;
    }
    leakage_power () {
      when : "CLK & !D & !SAVE & !RESTORE & !Q";
      value : 2.5833;
    }
    leakage_power () {
      when : "CLK & !D & !SAVE & !RESTORE & Q";
      value : 0.836317;
    }
    leakage_power () {
      when : "CLK & D & !SAVE & !RESTORE & !Q";
      value : 2.96418;
    }
    leakage_power () {
      when : "CLK & D & !SAVE & !RESTORE & Q";
      value : 0.818632;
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
               L - H H : L L : N N, \
               L - H H : H H : N N, \
               L - H H : L H : X X, \
               L - H H : H L : X X";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00189282;
      rise_capacitance : 0.00189345;
      fall_capacitance : 0.0018922;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0144001, 0.0143211, 0.0140265, 0.013737, 0.0142291");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0208429, 0.0206808, 0.0204159, 0.0202078, 0.0209116");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.415104, 0.418815, 2.5");
        }
        fall_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.352604, 0.37843, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00186411;
      rise_capacitance : 0.00186493;
      fall_capacitance : 0.00186329;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0108179, 0.0107343, 0.0106386, 0.0106622, 0.011414");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.016754, 0.0166368, 0.016507, 0.0165597, 0.0173884");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000562446, 0.000429123, 0.000299963, 0.00048447, 0.00156862");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00491172, 0.00471843, 0.00464131, 0.00485756, 0.00584966");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.119531, 0.16901, 0.396745", \
            "0.0663411, 0.117057, 0.339616", \
            "-0.0319987, 0.0137695, 0.210449" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.135156, 0.192057, 0.64235", \
            "0.0819661, 0.141341, 0.586458", \
            "-0.125065, -0.0644531, 0.359961" \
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
            "-0.0523438, -0.104297, -0.285449", \
            "-0.0164714, -0.0659505, -0.241927", \
            "0.0715169, 0.0220378, -0.159115" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.025, -0.083138, -0.440267", \
            "0.0195312, -0.0373698, -0.399674", \
            "0.216211, 0.154362, -0.213118" \
          );
        }
      }
    }
    pin (SAVE) {
      direction : input;
      capacitance : 0.00162221;
      rise_capacitance : 0.0016328;
      fall_capacitance : 0.00161163;
      max_transition : 1.5;
      related_power_pin : VDDB;
      related_ground_pin : VSS;
      retention_pin (save, "0");
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("-0.000928971, -0.000933824, -0.000947808, -0.000976494, -0.0010203");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000967402, 0.000967147, 0.00096864, 0.000972306, 0.000974694");
        }
      }
    }
    pin (RESTORE) {
      direction : input;
      capacitance : 0.00426626;
      rise_capacitance : 0.00429739;
      fall_capacitance : 0.00423513;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (restore, "0");
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000494435, 0.000325301, 6.26615e-05, 3.6283e-05, 0.00088704");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0102296, 0.00992597, 0.00966697, 0.00968689, 0.0104457");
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
        when : "!SAVE";
        cell_rise (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.635893, 0.658867, 0.724101, 0.926848, 1.56164", \
            "0.647469, 0.670457, 0.735704, 0.938438, 1.57323", \
            "0.689345, 0.712363, 0.777721, 0.980408, 1.61517", \
            "0.78695, 0.809963, 0.87532, 1.07807, 1.71282", \
            "0.928664, 0.951711, 1.01703, 1.21977, 1.85452" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0527849, 0.0703976, 0.139448, 0.423839, 1.36031", \
            "0.0528929, 0.0704952, 0.139485, 0.42384, 1.36031", \
            "0.0530099, 0.0707245, 0.139858, 0.423906, 1.36032", \
            "0.0530519, 0.0707259, 0.13986, 0.424026, 1.36035", \
            "0.0530836, 0.0707959, 0.139882, 0.424132, 1.3604" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.624319, 0.64685, 0.707503, 0.856339, 1.25879", \
            "0.635795, 0.658321, 0.718977, 0.867813, 1.27025", \
            "0.677239, 0.699764, 0.760444, 0.909308, 1.31167", \
            "0.776024, 0.798526, 0.859205, 1.00823, 1.41046", \
            "0.919203, 0.941718, 1.0024, 1.15136, 1.55347" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.046339, 0.062182, 0.10953, 0.262976, 0.778207", \
            "0.046411, 0.0622575, 0.109574, 0.262994, 0.778208", \
            "0.0464842, 0.06235, 0.109894, 0.263178, 0.778243", \
            "0.0464778, 0.0623626, 0.109893, 0.263719, 0.778372", \
            "0.0464736, 0.0623745, 0.109915, 0.263642, 0.778303" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "!SAVE";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0174822, 0.0190848, 0.0213952, 0.0219631, 0.0221608", \
            "0.0175237, 0.0191235, 0.0214091, 0.0219706, 0.0221694", \
            "0.0176668, 0.0192338, 0.0214181, 0.0219607, 0.0221604", \
            "0.0188302, 0.0199767, 0.0214786, 0.0219384, 0.0221435", \
            "0.0212565, 0.0214372, 0.0217324, 0.022023, 0.0222308" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0253866, 0.0264483, 0.0270091, 0.0273014, 0.027468", \
            "0.0254793, 0.0264731, 0.0270095, 0.0273014, 0.0274684", \
            "0.025783, 0.0265452, 0.0270023, 0.0272912, 0.0274572", \
            "0.0265541, 0.0267897, 0.0270795, 0.0273571, 0.0275204", \
            "0.0270227, 0.0270688, 0.027281, 0.0275482, 0.0277118" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        when : "SAVE";
        cell_rise (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.639772, 0.663077, 0.728772, 0.93148, 1.56685", \
            "0.651354, 0.674669, 0.740376, 0.943073, 1.57843", \
            "0.693238, 0.716589, 0.782411, 0.98505, 1.62037", \
            "0.790896, 0.814234, 0.880045, 1.08271, 1.71802", \
            "0.932653, 0.955997, 1.02181, 1.22447, 1.85971" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.052437, 0.0700319, 0.139143, 0.423449, 1.36091", \
            "0.0525379, 0.0701306, 0.139183, 0.423454, 1.36091", \
            "0.0526531, 0.0703441, 0.139528, 0.423515, 1.36093", \
            "0.0526643, 0.0703382, 0.139532, 0.423665, 1.36097", \
            "0.0526771, 0.0703714, 0.139528, 0.423657, 1.36099" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.619673, 0.642238, 0.702814, 0.851626, 1.25387", \
            "0.631129, 0.653695, 0.714282, 0.863094, 1.26533", \
            "0.672584, 0.695142, 0.755775, 0.904629, 1.30683", \
            "0.771262, 0.793827, 0.854453, 1.00336, 1.40553", \
            "0.914332, 0.936939, 0.997612, 1.14647, 1.54864" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0464569, 0.0621915, 0.109452, 0.263303, 0.777461", \
            "0.0465397, 0.0622683, 0.109514, 0.263322, 0.777466", \
            "0.0465794, 0.0623859, 0.109799, 0.26351, 0.777496", \
            "0.0465754, 0.0623982, 0.109753, 0.263843, 0.777613", \
            "0.0466245, 0.0624438, 0.109834, 0.263624, 0.777599" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "SAVE";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-0.0190629, -0.012775, 0.0622841, 0.0673293, 0.0675693", \
            "-0.0212209, -0.0136323, 0.0626138, 0.0673355, 0.067576", \
            "-0.0287108, -0.0153017, 0.0635989, 0.0673185, 0.0675581", \
            "-0.0306852, -0.00156553, 0.0656224, 0.0672778, 0.0675227", \
            "0.062424, 0.0652931, 0.0669282, 0.0674098, 0.0676483" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-0.0178741, -0.00353957, 0.0604453, 0.0686138, 0.0687216", \
            "-0.0193835, -0.00388797, 0.0609019, 0.0686127, 0.06872", \
            "-0.0238069, -0.00392221, 0.0624401, 0.068581, 0.0686891", \
            "-0.0176768, 0.00645419, 0.0663828, 0.0686271, 0.0687294", \
            "0.0601749, 0.0657308, 0.0684897, 0.0688151, 0.0689178" \
          );
        }
      }
      timing () {
        related_pin : "RESTORE";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.645241, 0.668754, 0.734457, 0.937708, 1.57374", \
            "0.658769, 0.682289, 0.748005, 0.951238, 1.58727", \
            "0.700081, 0.723678, 0.789467, 0.992676, 1.62867", \
            "0.7654, 0.788973, 0.85476, 1.05798, 1.69401", \
            "0.847564, 0.87105, 0.936739, 1.14003, 1.77607" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0528015, 0.0702761, 0.13884, 0.423637, 1.36025", \
            "0.0529227, 0.070371, 0.138881, 0.42364, 1.36025", \
            "0.0530628, 0.0706831, 0.139179, 0.423681, 1.36026", \
            "0.0530333, 0.0706038, 0.139155, 0.423876, 1.36032", \
            "0.0529045, 0.0704867, 0.139187, 0.424014, 1.36033" \
          );
        }
      }
      internal_power () {
        related_pin : "RESTORE";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0188381, 0.0206612, 0.0231933, 0.0237458, 0.0242312", \
            "0.0189352, 0.0207706, 0.023295, 0.0238414, 0.0243321", \
            "0.0192321, 0.0210257, 0.0234167, 0.0239385, 0.0244391", \
            "0.0210737, 0.0221885, 0.0235773, 0.0239717, 0.0244628", \
            "0.023483, 0.0235857, 0.0237675, 0.0240045, 0.0243611" \
          );
        }
      }
      timing () {
        related_pin : "RESTORE";
        timing_sense : negative_unate;
        timing_type : combinational_fall;
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.414844, 0.43704, 0.49723, 0.645589, 1.04741", \
            "0.425819, 0.448003, 0.508204, 0.656608, 1.05848", \
            "0.458788, 0.480977, 0.541175, 0.689575, 1.09141", \
            "0.550023, 0.572132, 0.632398, 0.781101, 1.18279", \
            "0.717839, 0.740233, 0.801131, 0.950583, 1.35202" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0454632, 0.0607642, 0.108507, 0.26276, 0.778176", \
            "0.0455624, 0.0608394, 0.108558, 0.262777, 0.778179", \
            "0.0456182, 0.0609871, 0.108916, 0.263, 0.778221", \
            "0.0458115, 0.0611737, 0.10917, 0.263508, 0.778334", \
            "0.0472611, 0.0626624, 0.110507, 0.264132, 0.777912" \
          );
        }
      }
      internal_power () {
        related_pin : "RESTORE";
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0253063, 0.0254539, 0.0256824, 0.0258452, 0.0258302", \
            "0.0253075, 0.025447, 0.0256707, 0.0258324, 0.0258164", \
            "0.0253198, 0.025425, 0.0256306, 0.0257863, 0.0257709", \
            "0.0251842, 0.0252287, 0.0254139, 0.0255735, 0.0255525", \
            "0.0253858, 0.0253992, 0.0255538, 0.0257431, 0.0257301" \
          );
        }
      }
    }
  }
}
