/* Written by python3 -m ebb.characterise; do not edit. */
/* INV_X1 from build/extracted/INV_X1.spice, sha256 a8bbe00ece4b */
/* BUF_X2 from build/extracted/BUF_X2.spice, sha256 aa9c1583a6ed */
/* TIE_X1 from build/extracted/TIE_X1.spice, sha256 e6fba142e789 */
/* DFF_X1 from build/extracted/DFF_X1.spice, sha256 ad3b0348ae09 */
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
    area : 43.1664;
    cell_leakage_power : 1.74781;
    leakage_power () {
      when : "!CLK & !D & !Q";
      value : 2.60991;
    }
    leakage_power () {
      when : "!CLK & !D & Q";
      value : 0.837184;
    }
    leakage_power () {
      when : "!CLK & D & !Q";
      value : 2.85736;
    }
    leakage_power () {
      when : "!CLK & D & Q";
      value : 0.68606;
    }
    leakage_power () {
      when : "CLK & !D & !Q";
      value : 2.50795;
    }
    leakage_power () {
      when : "CLK & !D & Q";
      value : 0.806178;
    }
    leakage_power () {
      when : "CLK & D & !Q";
      value : 2.88909;
    }
    leakage_power () {
      when : "CLK & D & Q";
      value : 0.788743;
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
      capacitance : 0.00193922;
      rise_capacitance : 0.00194027;
      fall_capacitance : 0.00193816;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0140442, 0.0140133, 0.0137446, 0.0134666, 0.0139956");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0219848, 0.0218158, 0.0215534, 0.0213458, 0.0219873");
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
      capacitance : 0.00194244;
      rise_capacitance : 0.00194275;
      fall_capacitance : 0.00194212;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0108892, 0.0107983, 0.0106926, 0.0106955, 0.0114182");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0171862, 0.0170592, 0.0170286, 0.0169606, 0.0179543");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000390117, 0.000245951, 0.000108195, 0.000289964, 0.00137611");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00505589, 0.00485077, 0.00476943, 0.00498565, 0.0059814");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.178125, 0.227604, 0.455339", \
            "0.115039, 0.165755, 0.39349", \
            "-0.0195313, 0.026237, 0.233268" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.139062, 0.194727, 0.650195", \
            "0.0858724, 0.14401, 0.594303", \
            "-0.13151, -0.0746094, 0.35498" \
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
            "-0.05625, -0.106966, -0.288118", \
            "-0.0179036, -0.0673828, -0.248535", \
            "0.0752604, 0.0270182, -0.154134" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.0132813, -0.0701823, -0.401432", \
            "0.032487, -0.0244141, -0.366016", \
            "0.234342, 0.174967, -0.187337" \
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
            "0.398845, 0.418226, 0.478128, 0.679356, 1.31368", \
            "0.41034, 0.42974, 0.489641, 0.690852, 1.32517", \
            "0.45169, 0.471143, 0.531103, 0.732256, 1.36655", \
            "0.552605, 0.572046, 0.632003, 0.833163, 1.46748", \
            "0.701288, 0.720767, 0.780754, 0.981944, 1.61625" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0390061, 0.0565258, 0.129775, 0.420813, 1.35834", \
            "0.0391247, 0.0566206, 0.129802, 0.420813, 1.35834", \
            "0.0391716, 0.0567866, 0.129983, 0.420861, 1.35836", \
            "0.0391889, 0.056796, 0.130037, 0.421067, 1.3584", \
            "0.0393297, 0.0568886, 0.130092, 0.421041, 1.35843" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.50087, 0.520108, 0.572586, 0.710406, 1.10874", \
            "0.512317, 0.531561, 0.584051, 0.721866, 1.1202", \
            "0.553706, 0.572949, 0.625547, 0.763344, 1.16162", \
            "0.655146, 0.674393, 0.727021, 0.864955, 1.26316", \
            "0.803762, 0.82303, 0.875657, 1.01359, 1.41178" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0367903, 0.0505351, 0.0952705, 0.250761, 0.774845", \
            "0.0368691, 0.050647, 0.0953291, 0.250776, 0.774849", \
            "0.0368955, 0.0507184, 0.0956514, 0.250944, 0.774886", \
            "0.0368993, 0.0507047, 0.0957181, 0.251403, 0.775057", \
            "0.0369209, 0.0507279, 0.0957615, 0.251407, 0.775037" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0142694, 0.0144057, 0.0146316, 0.0148679, 0.0149931", \
            "0.0142797, 0.01441, 0.0146332, 0.0148685, 0.014994", \
            "0.0142599, 0.0143746, 0.0145873, 0.0148313, 0.0149567", \
            "0.0142173, 0.0142933, 0.0144631, 0.0147196, 0.0148501", \
            "0.0141737, 0.0142282, 0.0143828, 0.0146381, 0.014769" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0174662, 0.017583, 0.0178395, 0.0181012, 0.0183123", \
            "0.0173743, 0.017482, 0.0177469, 0.0180036, 0.0181472", \
            "0.0173412, 0.0174479, 0.0177094, 0.0179608, 0.0180998", \
            "0.0174504, 0.0175502, 0.0178117, 0.018053, 0.0181915", \
            "0.0177106, 0.0178, 0.0180452, 0.018283, 0.0184221" \
          );
        }
      }
    }
  }
}
