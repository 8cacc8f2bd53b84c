/* Written by python3 -m ebb.characterise; do not edit. */
/* INV_X1 from build/extracted/INV_X1.spice, sha256 a8bbe00ece4b */
/* BUF_X2 from build/extracted/BUF_X2.spice, sha256 aa9c1583a6ed */
/* TIE_X1 from build/extracted/TIE_X1.spice, sha256 e6fba142e789 */
/* DFF_X1 from build/extracted/DFF_X1.spice, sha256 8de22debd4aa */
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
    area : 41.2896;
    cell_leakage_power : 1.74782;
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
      value : 2.508;
    }
    leakage_power () {
      when : "CLK & !D & Q";
      value : 0.806177;
    }
    leakage_power () {
      when : "CLK & D & !Q";
      value : 2.88913;
    }
    leakage_power () {
      when : "CLK & D & Q";
      value : 0.788741;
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
      capacitance : 0.00193804;
      rise_capacitance : 0.0019389;
      fall_capacitance : 0.00193717;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0146624, 0.0146407, 0.0143723, 0.0140859, 0.0145993");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0225593, 0.0223811, 0.0221222, 0.0219007, 0.0225386");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.219792, 0.253711, 2.5");
        }
        fall_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.399479, 0.408716, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00178807;
      rise_capacitance : 0.00178866;
      fall_capacitance : 0.00178749;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0110221, 0.0109418, 0.0108467, 0.010865, 0.0115974");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0168176, 0.016707, 0.0166369, 0.0166311, 0.017516");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000363899, 0.000232303, 0.000110915, 0.00030532, 0.00140319");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0048579, 0.00467287, 0.00460342, 0.00482654, 0.00582922");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.174219, 0.223698, 0.451432", \
            "0.111133, 0.160612, 0.388346", \
            "-0.0234375, 0.0235677, 0.225423" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.127344, 0.186719, 0.637012", \
            "0.0766276, 0.136003, 0.58112", \
            "-0.145931, -0.087793, 0.341797" \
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
            "-0.05625, -0.105729, -0.286882", \
            "-0.0166667, -0.0661458, -0.247298", \
            "0.0764974, 0.0282552, -0.147721" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.00546875, -0.0648438, -0.396094", \
            "0.0402995, -0.0178385, -0.35944", \
            "0.252507, 0.189421, -0.172884" \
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
            "0.40587, 0.424835, 0.484459, 0.685048, 1.31864", \
            "0.417377, 0.436355, 0.495972, 0.696548, 1.33014", \
            "0.458837, 0.477866, 0.537536, 0.738049, 1.37161", \
            "0.560984, 0.580004, 0.639684, 0.840285, 1.47376", \
            "0.712143, 0.731208, 0.7909, 0.991533, 1.62506" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0416744, 0.0590987, 0.132419, 0.423383, 1.3609", \
            "0.0417851, 0.059221, 0.132437, 0.423385, 1.3609", \
            "0.0418522, 0.0593369, 0.132683, 0.423412, 1.36093", \
            "0.0418626, 0.0593522, 0.132615, 0.423685, 1.36099", \
            "0.0420015, 0.0594669, 0.132626, 0.423643, 1.36097" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.521964, 0.540881, 0.593542, 0.732451, 1.13145", \
            "0.533442, 0.552356, 0.605021, 0.743929, 1.14293", \
            "0.574849, 0.593765, 0.646556, 0.785446, 1.18442", \
            "0.677499, 0.696392, 0.74921, 0.888252, 1.28714", \
            "0.828833, 0.847786, 0.900566, 1.03959, 1.43851" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0394953, 0.0530059, 0.0977004, 0.253112, 0.7768", \
            "0.0395661, 0.05311, 0.0977606, 0.253127, 0.776803", \
            "0.0396117, 0.0532171, 0.0980849, 0.253263, 0.776847", \
            "0.0396248, 0.0532355, 0.0981738, 0.253763, 0.776991", \
            "0.0396632, 0.0532425, 0.098163, 0.253762, 0.776999" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0150452, 0.0151818, 0.015389, 0.0154522, 0.0151436", \
            "0.0150546, 0.0151862, 0.0153896, 0.015456, 0.01514", \
            "0.0150406, 0.0151539, 0.0153496, 0.0154294, 0.0150958", \
            "0.0150007, 0.0150751, 0.0152251, 0.01535, 0.014995", \
            "0.0149437, 0.0149929, 0.0151258, 0.0152878, 0.0150836" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0179553, 0.0180672, 0.0183936, 0.0188017, 0.0191104", \
            "0.0178527, 0.0179846, 0.0182945, 0.0186969, 0.0189746", \
            "0.0178271, 0.0179512, 0.0182582, 0.0186552, 0.0189349", \
            "0.0179403, 0.0180515, 0.0183557, 0.0187425, 0.0190227", \
            "0.0182095, 0.0183092, 0.0185952, 0.0189717, 0.0192494" \
          );
        }
      }
    }
  }
}
