/* Written by python3 -m ebb.characterise; do not edit. */
/* INV_X1 from build/extracted/INV_X1.spice, sha256 a8bbe00ece4b */
/* BUF_X2 from build/extracted/BUF_X2.spice, sha256 aa9c1583a6ed */
/* TIE_X1 from build/extracted/TIE_X1.spice, sha256 e6fba142e789 */
/* DFF_X1 from build/extracted/DFF_X1.spice, sha256 ea0088ffdd45 */
/* RETDFF2P_X1 from build/extracted/RETDFF2P_X1.spice, sha256 cbdef71e7b5a */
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
    area : 35.6592;
    cell_leakage_power : 3.52965;
    leakage_power () {
      when : "!CLK & !D & !Q";
      value : 4.4979;
    }
    leakage_power () {
      when : "!CLK & !D & Q";
      value : 4.51893;
    }
    leakage_power () {
      when : "!CLK & D & !Q";
      value : 2.87994;
    }
    leakage_power () {
      when : "!CLK & D & Q";
      value : 2.50231;
    }
    leakage_power () {
      when : "CLK & !D & !Q";
      value : 4.35626;
    }
    leakage_power () {
      when : "CLK & !D & Q";
      value : 2.62768;
    }
    leakage_power () {
      when : "CLK & D & !Q";
      value : 4.36225;
    }
    leakage_power () {
      when : "CLK & D & Q";
      value : 2.49191;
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
      capacitance : 0.00183892;
      rise_capacitance : 0.00183992;
      fall_capacitance : 0.00183792;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0147897, 0.0147203, 0.0144174, 0.0141965, 0.0148697");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0215563, 0.0213957, 0.02118, 0.0210889, 0.021856");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.243229, 0.259896, 2.5");
        }
        fall_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.524479, 0.522005, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00170441;
      rise_capacitance : 0.00172483;
      fall_capacitance : 0.001684;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0118729, 0.0118102, 0.0117106, 0.0116364, 0.0120837");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0143824, 0.0143109, 0.0142404, 0.0142452, 0.0148046");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("-0.00140772, -0.00142674, -0.00143758, -0.00143508, -0.00141782");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00143284, 0.00144794, 0.0014615, 0.00146984, 0.00147495");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.123437, 0.164258, 0.371289", \
            "0.0727214, 0.117253, 0.319108", \
            "0.0209635, 0.0568359, 0.232813" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.252344, 0.299349, 0.672005", \
            "0.194206, 0.241211, 0.619043", \
            "-0.0283529, 0.0211263, 0.398958" \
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
            "-0.0484375, -0.0942057, -0.244303", \
            "-0.0150391, -0.0570964, -0.207194", \
            "0.031543, -0.00556641, -0.150488" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.025, -0.0707682, -0.360612", \
            "0.0133464, -0.0324219, -0.327441", \
            "0.184147, 0.12972, -0.170475" \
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
            "0.441534, 0.46092, 0.521698, 0.722542, 1.35183", \
            "0.453012, 0.472415, 0.533193, 0.734024, 1.36331", \
            "0.493901, 0.513349, 0.574177, 0.774954, 1.40421", \
            "0.579646, 0.599087, 0.659914, 0.860785, 1.49", \
            "0.694707, 0.71419, 0.775038, 0.975921, 1.60515" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0435392, 0.0611552, 0.134351, 0.422413, 1.35264", \
            "0.0436743, 0.061234, 0.13438, 0.422417, 1.35264", \
            "0.0438361, 0.0615264, 0.134575, 0.422467, 1.35266", \
            "0.0438646, 0.0615483, 0.134887, 0.422661, 1.35274", \
            "0.0440062, 0.0616824, 0.134947, 0.422609, 1.35271" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.463477, 0.478737, 0.523199, 0.650709, 1.03426", \
            "0.474861, 0.490114, 0.534581, 0.662086, 1.04564", \
            "0.514812, 0.53009, 0.574627, 0.70211, 1.08564", \
            "0.600343, 0.615652, 0.6602, 0.787685, 1.17125", \
            "0.715538, 0.730858, 0.775405, 0.902918, 1.28651" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0303057, 0.0423312, 0.0842584, 0.237337, 0.746593", \
            "0.0303866, 0.0424204, 0.0843248, 0.237351, 0.746596", \
            "0.0304426, 0.0425939, 0.0847439, 0.237561, 0.746636", \
            "0.0304927, 0.0426035, 0.0847899, 0.238188, 0.746815", \
            "0.0305177, 0.0426152, 0.0848128, 0.238182, 0.746829" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.021387, 0.0216638, 0.0219815, 0.0221107, 0.0217255", \
            "0.0213971, 0.0216657, 0.0219776, 0.0221092, 0.0217148", \
            "0.0213627, 0.0215988, 0.0218927, 0.0220358, 0.0216152", \
            "0.0214183, 0.0215423, 0.0217481, 0.0219401, 0.0214948", \
            "0.0214166, 0.0214745, 0.0216344, 0.0218661, 0.0215817" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0200577, 0.0202404, 0.0205892, 0.0209762, 0.0212407", \
            "0.0200588, 0.0202383, 0.0205866, 0.0209742, 0.0212394", \
            "0.020062, 0.0202397, 0.0205832, 0.0209651, 0.0212311", \
            "0.0202117, 0.0203694, 0.0207087, 0.0210819, 0.0213496", \
            "0.0205132, 0.0206555, 0.0209741, 0.0213366, 0.0215957" \
          );
        }
      }
    }
  }
  cell (RETDFF2P_X1) {
    area : 84.456;
    cell_leakage_power : 3.57421;
    leakage_power () {
      when : "!CLK & !D & !SAVE & !RESTORE & !Q";
      value : 4.54153;
    }
    leakage_power () {
      when : "!CLK & !D & !SAVE & !RESTORE & Q";
      value : 4.54919;
    }
    leakage_power () {
      when : "!CLK & D & !SAVE & !RESTORE & !Q";
      value : 2.92357;
    }
    leakage_power () {
      when : "!CLK & D & !SAVE & !RESTORE & Q";
      value : 2.53253;
    }
    leakage_power () {
      when : "CLK & !D & !SAVE & !RESTORE & !Q";
      value : 4.43117;
    }
    leakage_power () {
      when : "CLK & !D & !SAVE & !RESTORE & Q";
      value : 2.65716;
    }
    leakage_power () {
      when : "CLK & D & !SAVE & !RESTORE & !Q";
      value : 4.43716;
    }
    leakage_power () {
      when : "CLK & D & !SAVE & !RESTORE & Q";
      value : 2.52135;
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
      capacitance : 0.00192634;
      rise_capacitance : 0.0019274;
      fall_capacitance : 0.00192527;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0155213, 0.0154402, 0.0150879, 0.0148037, 0.0154101");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.021899, 0.0217132, 0.0214614, 0.0213051, 0.0221293");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.352604, 0.358044, 2.5");
        }
        fall_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.501042, 0.502279, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00160323;
      rise_capacitance : 0.0016232;
      fall_capacitance : 0.00158326;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.011676, 0.0116157, 0.0115218, 0.0114654, 0.0119292");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0135023, 0.013433, 0.0133535, 0.0133383, 0.0138842");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("-0.0014916, -0.00150989, -0.00152073, -0.00151973, -0.00150561");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0015181, 0.00153397, 0.00154684, 0.00155485, 0.00155943");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.1, 0.142057, 0.343913", \
            "0.0554687, 0.098763, 0.290267", \
            "0.00888672, 0.0447591, 0.200033" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.236719, 0.28125, 0.653906", \
            "0.177344, 0.224349, 0.602181", \
            "-0.0400391, 0.00820312, 0.386035" \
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
            "-0.0484375, -0.0904948, -0.235417", \
            "-0.0150391, -0.0558594, -0.195605", \
            "0.0211914, -0.014681, -0.149251" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.025, -0.0720052, -0.372201", \
            "0.0145833, -0.0311849, -0.336556", \
            "0.195736, 0.137598, -0.178125" \
          );
        }
      }
    }
    pin (SAVE) {
      direction : input;
      capacitance : 0.00162394;
      rise_capacitance : 0.00163439;
      fall_capacitance : 0.00161349;
      max_transition : 1.5;
      related_power_pin : VDDB;
      related_ground_pin : VSS;
      retention_pin (save, "0");
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("-0.000925234, -0.000929738, -0.000944521, -0.000973648, -0.001018");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00096644, 0.000966279, 0.000967426, 0.000971551, 0.000974306");
        }
      }
    }
    pin (RESTORE) {
      direction : input;
      capacitance : 0.00425603;
      rise_capacitance : 0.00428907;
      fall_capacitance : 0.004223;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (restore, "0");
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000479066, 0.000309643, 4.40385e-05, 1.22802e-05, 0.000861495");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0103613, 0.0100618, 0.00980299, 0.00979659, 0.0105219");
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
            "0.566722, 0.588386, 0.651941, 0.853209, 1.48361", \
            "0.578261, 0.599938, 0.663504, 0.864756, 1.49516", \
            "0.619662, 0.64134, 0.704952, 0.906201, 1.53656", \
            "0.704981, 0.726673, 0.790272, 0.991594, 1.62191", \
            "0.819265, 0.840939, 0.90458, 1.10584, 1.7362" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0502779, 0.0677247, 0.137575, 0.421496, 1.35177", \
            "0.0503741, 0.0678143, 0.137609, 0.421496, 1.35177", \
            "0.0505262, 0.0680439, 0.137917, 0.421568, 1.35179", \
            "0.0505234, 0.0680813, 0.137918, 0.4218, 1.35183", \
            "0.0506222, 0.0681887, 0.137961, 0.421844, 1.35183" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.537474, 0.554916, 0.60335, 0.733519, 1.11722", \
            "0.548824, 0.566272, 0.614714, 0.744878, 1.12856", \
            "0.588388, 0.605825, 0.654297, 0.78449, 1.16812", \
            "0.672147, 0.689601, 0.738061, 0.868253, 1.25181", \
            "0.784838, 0.802277, 0.850745, 0.980898, 1.36433" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0348303, 0.0476785, 0.0892971, 0.239008, 0.745891", \
            "0.0349253, 0.0477767, 0.0893624, 0.239021, 0.745894", \
            "0.0349435, 0.0478131, 0.0895177, 0.239231, 0.745937", \
            "0.0349439, 0.0478265, 0.089566, 0.239553, 0.746085", \
            "0.0349354, 0.0478503, 0.0895709, 0.239588, 0.746119" \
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
            "0.0216656, 0.0225495, 0.023482, 0.0238128, 0.0240254", \
            "0.0217106, 0.0225776, 0.0234897, 0.0238199, 0.0240319", \
            "0.0218239, 0.0226196, 0.0234553, 0.0237864, 0.0239993", \
            "0.022495, 0.0229272, 0.0234006, 0.0237274, 0.0239459", \
            "0.0232439, 0.0232917, 0.0234275, 0.0237267, 0.0239447" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0284569, 0.0287274, 0.0290671, 0.0293499, 0.029502", \
            "0.02847, 0.0287305, 0.0290666, 0.0293493, 0.0295017", \
            "0.0285047, 0.0287325, 0.0290578, 0.0293331, 0.0294838", \
            "0.0287012, 0.0288455, 0.0291408, 0.029407, 0.0295557", \
            "0.0289994, 0.0291016, 0.0293619, 0.0296177, 0.0297636" \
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
            "0.570359, 0.59229, 0.656175, 0.8573, 1.48823", \
            "0.581897, 0.603839, 0.667734, 0.86885, 1.49978", \
            "0.623295, 0.645233, 0.709204, 0.910286, 1.54118", \
            "0.708606, 0.730537, 0.79451, 0.995655, 1.62648", \
            "0.822877, 0.844841, 0.908814, 1.10993, 1.7408" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0500668, 0.0674442, 0.137355, 0.421288, 1.35235", \
            "0.0502043, 0.0675325, 0.137395, 0.421292, 1.35235", \
            "0.0502518, 0.067695, 0.137621, 0.421356, 1.35237", \
            "0.0502324, 0.0676924, 0.13763, 0.421533, 1.35244", \
            "0.0502827, 0.0677445, 0.137643, 0.421468, 1.3524" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.535855, 0.553173, 0.60127, 0.731116, 1.11443", \
            "0.547187, 0.564511, 0.612622, 0.742463, 1.12577", \
            "0.586815, 0.604134, 0.652274, 0.782148, 1.16542", \
            "0.670554, 0.687878, 0.736025, 0.86592, 1.24918", \
            "0.783162, 0.800501, 0.848661, 0.97854, 1.36181" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0344686, 0.0472288, 0.088845, 0.23894, 0.745362", \
            "0.0345367, 0.047317, 0.0889136, 0.238953, 0.745367", \
            "0.0345569, 0.047369, 0.0891017, 0.239128, 0.745408", \
            "0.0345553, 0.047369, 0.0890737, 0.239412, 0.745561", \
            "0.0345812, 0.0473811, 0.0891274, 0.239401, 0.745493" \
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
            "-0.00630449, 0.0122007, 0.0660011, 0.0673894, 0.0676444", \
            "-0.0073143, 0.0124081, 0.0660737, 0.0673937, 0.0676484", \
            "-0.00960712, 0.0135137, 0.0662347, 0.0673473, 0.0676023", \
            "0.00508605, 0.0308012, 0.066608, 0.0672618, 0.0675161", \
            "0.0660088, 0.0664639, 0.0668946, 0.067278, 0.067531" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00128987, 0.019142, 0.0668589, 0.0702142, 0.0703561", \
            "0.000630263, 0.0192796, 0.0670386, 0.0702106, 0.0703534", \
            "-0.00024357, 0.0208728, 0.067661, 0.0701664, 0.0703092", \
            "0.0119107, 0.0266013, 0.0692392, 0.0702178, 0.0703575", \
            "0.0676611, 0.0690972, 0.0700924, 0.0704272, 0.070562" \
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
            "0.697112, 0.720956, 0.787258, 0.989689, 1.62162", \
            "0.710579, 0.734433, 0.800744, 1.00315, 1.63508", \
            "0.75213, 0.776036, 0.842469, 1.04483, 1.67673", \
            "0.818232, 0.842136, 0.908552, 1.11096, 1.74284", \
            "0.900863, 0.924698, 0.990968, 1.19336, 1.82525" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0552291, 0.0727251, 0.140412, 0.422108, 1.35205", \
            "0.0553503, 0.0728094, 0.140456, 0.422112, 1.35205", \
            "0.0555089, 0.0731209, 0.140747, 0.422181, 1.35206", \
            "0.0555228, 0.0731275, 0.140813, 0.422421, 1.35211", \
            "0.0553272, 0.0729679, 0.140701, 0.42238, 1.35212" \
          );
        }
      }
      internal_power () {
        related_pin : "RESTORE";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0184846, 0.0207237, 0.02417, 0.0249525, 0.0254991", \
            "0.0185701, 0.0208286, 0.0242733, 0.0250483, 0.0255998", \
            "0.0188613, 0.0211041, 0.0244127, 0.0251491, 0.0257129", \
            "0.0210716, 0.0225924, 0.024643, 0.0251718, 0.0257251", \
            "0.024511, 0.0246897, 0.0249721, 0.0252265, 0.0256224" \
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
            "0.336564, 0.353636, 0.401421, 0.530864, 0.91391", \
            "0.347541, 0.364618, 0.412418, 0.541897, 0.924998", \
            "0.380606, 0.397679, 0.445578, 0.575034, 0.95809", \
            "0.473137, 0.490323, 0.538394, 0.668149, 1.05114", \
            "0.640379, 0.658258, 0.70774, 0.838883, 1.22195" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0339404, 0.0463825, 0.0882824, 0.238746, 0.745851", \
            "0.0340367, 0.0464828, 0.0883321, 0.238762, 0.745853", \
            "0.0340585, 0.0465834, 0.0886385, 0.238958, 0.745906", \
            "0.0344993, 0.0469701, 0.0889592, 0.239394, 0.746111", \
            "0.0369605, 0.0495514, 0.091195, 0.240296, 0.745933" \
          );
        }
      }
      internal_power () {
        related_pin : "RESTORE";
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0275638, 0.0276778, 0.0279232, 0.0280459, 0.0280305", \
            "0.0275572, 0.0276693, 0.0279137, 0.028035, 0.028019", \
            "0.0275314, 0.027643, 0.0278833, 0.0279933, 0.0279768", \
            "0.0273835, 0.0274813, 0.0277189, 0.0278486, 0.02782", \
            "0.027699, 0.0277714, 0.027989, 0.0281683, 0.0281418" \
          );
        }
      }
    }
  }
}
