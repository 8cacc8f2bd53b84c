/* Written by python3 -m ebb.characterise; do not edit. */
/* INV_X1 from build/extracted/INV_X1.spice, sha256 a8bbe00ece4b */
/* BUF_X2 from build/extracted/BUF_X2.spice, sha256 aa9c1583a6ed */
/* TIE_X1 from build/extracted/TIE_X1.spice, sha256 e6fba142e789 */
/* DFF_X1 from build/extracted/DFF_X1.spice, sha256 ea0088ffdd45 */
/* RETDFF2P_X1 from build/extracted/RETDFF2P_X1.spice, sha256 cbdef71e7b5a */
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
  voltage_map (VDDB, 1.8);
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
      capacitance : 0.00226145;
      rise_capacitance : 0.00226165;
      fall_capacitance : 0.00226125;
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
            "0.020519, 0.0316497, 0.0738676, 0.225679, 0.707428", \
            "0.032223, 0.0428912, 0.085006, 0.237276, 0.71929", \
            "0.05797, 0.0782492, 0.129756, 0.280991, 0.763085", \
            "0.109186, 0.141757, 0.23357, 0.425679, 0.904616", \
            "0.226167, 0.273545, 0.411232, 0.735839, 1.31942" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0178898, 0.0333216, 0.0950195, 0.321211, 1.0409", \
            "0.0215655, 0.0343347, 0.0950353, 0.321217, 1.0409", \
            "0.0432725, 0.0591139, 0.105564, 0.321281, 1.04092", \
            "0.0798842, 0.108344, 0.183001, 0.356952, 1.04101", \
            "0.160368, 0.199012, 0.318002, 0.580448, 1.13495" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0132801, 0.0190062, 0.0409444, 0.120518, 0.37339", \
            "0.0198312, 0.0279116, 0.0506418, 0.130363, 0.383292", \
            "0.0234714, 0.0391251, 0.079673, 0.166821, 0.419667", \
            "0.00840995, 0.0354646, 0.107089, 0.258756, 0.536701", \
            "-0.0683436, -0.0248949, 0.0928315, 0.347442, 0.808329" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00826836, 0.015419, 0.0440148, 0.148936, 0.482801", \
            "0.0138697, 0.0194421, 0.0443899, 0.148953, 0.482809", \
            "0.0297199, 0.0402164, 0.0675539, 0.152946, 0.482895", \
            "0.0650155, 0.0826576, 0.129649, 0.231041, 0.498219", \
            "0.14577, 0.174112, 0.249464, 0.414584, 0.722467" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00597557, 0.00617853, 0.00640381, 0.00650851, 0.00653987", \
            "0.00580613, 0.00589494, 0.0061443, 0.00638977, 0.00649574", \
            "0.00634319, 0.00624568, 0.00611262, 0.00622454, 0.00639439", \
            "0.00894822, 0.0085689, 0.00782806, 0.0069464, 0.00654776", \
            "0.0175552, 0.0166443, 0.0147196, 0.0119689, 0.00919158" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-0.000674837, -0.000542917, -0.000429551, -0.000386726, -0.000374368", \
            "-0.000976516, -0.000814292, -0.000571969, -0.000436202, -0.00039066", \
            "-0.000810414, -0.000855296, -0.000736829, -0.000526942, -0.000423311", \
            "0.00155602, 0.000971341, 8.47959e-05, -0.000301938, -0.000353331", \
            "0.0100826, 0.00883828, 0.00591016, 0.00246796, 0.000819542" \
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
      capacitance : 0.00264033;
      rise_capacitance : 0.00264066;
      fall_capacitance : 0.00263999;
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
            "0.0504741, 0.0627234, 0.105836, 0.258066, 0.739927", \
            "0.0598901, 0.0720433, 0.115029, 0.267394, 0.749329", \
            "0.084054, 0.0969231, 0.140041, 0.292455, 0.774612", \
            "0.101965, 0.118403, 0.163579, 0.316048, 0.798405", \
            "0.0761414, 0.0986868, 0.154534, 0.310244, 0.793429" \
          );
        }
        rise_transition (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0175536, 0.0317687, 0.0921787, 0.318228, 1.03792", \
            "0.0176106, 0.0318684, 0.0921962, 0.318234, 1.03792", \
            "0.0213541, 0.0343988, 0.0930043, 0.318284, 1.03794", \
            "0.0309085, 0.043717, 0.0967428, 0.319813, 1.0382", \
            "0.0458313, 0.0636233, 0.113238, 0.325503, 1.04046" \
          );
        }
        cell_fall (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0659313, 0.0767044, 0.105574, 0.18824, 0.441403", \
            "0.0765676, 0.087286, 0.116135, 0.198822, 0.452001", \
            "0.118798, 0.13006, 0.159521, 0.242444, 0.495672", \
            "0.199877, 0.214648, 0.251251, 0.339033, 0.592806", \
            "0.349749, 0.368432, 0.415851, 0.515679, 0.771011" \
          );
        }
        fall_transition (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0155948, 0.0237106, 0.050961, 0.151322, 0.483797", \
            "0.0156484, 0.0238007, 0.0510502, 0.151342, 0.483804", \
            "0.018008, 0.0258407, 0.0520443, 0.151698, 0.483901", \
            "0.0284252, 0.0377445, 0.0636121, 0.157185, 0.48504", \
            "0.0435479, 0.0548325, 0.0852185, 0.170921, 0.488752" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.00944317, 0.00982088, 0.0105233, 0.0109156, 0.0110251", \
            "0.00911597, 0.00943738, 0.0100857, 0.0105571, 0.0107054", \
            "0.00899502, 0.00909238, 0.0094749, 0.0100999, 0.0104033", \
            "0.0108838, 0.010758, 0.0107399, 0.0112088, 0.0116534", \
            "0.0195059, 0.0190518, 0.0184812, 0.0184416, 0.0187583" \
          );
        }
        fall_power (energy_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0176166, 0.0179984, 0.0185778, 0.0188561, 0.018934", \
            "0.0171859, 0.0175261, 0.0180972, 0.0184036, 0.0184957", \
            "0.017262, 0.0174192, 0.0179306, 0.0183806, 0.0185596", \
            "0.0200843, 0.0197226, 0.0198608, 0.0202926, 0.0205587", \
            "0.0294878, 0.0284243, 0.027671, 0.0278049, 0.0280762" \
          );
        }
      }
    }
  }
  cell (TIE_X1) {
    area : 7.5072;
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
  cell (DFF_X1) {
    area : 35.6592;
    cell_leakage_power : 0.553131;
    leakage_power () {
      when : "!CLK & !D & !Q";
      value : 0.719464;
    }
    leakage_power () {
      when : "!CLK & !D & Q";
      value : 0.719095;
    }
    leakage_power () {
      when : "!CLK & D & !Q";
      value : 0.427991;
    }
    leakage_power () {
      when : "!CLK & D & Q";
      value : 0.383144;
    }
    leakage_power () {
      when : "CLK & !D & !Q";
      value : 0.696795;
    }
    leakage_power () {
      when : "CLK & !D & Q";
      value : 0.399186;
    }
    leakage_power () {
      when : "CLK & D & !Q";
      value : 0.698286;
    }
    leakage_power () {
      when : "CLK & D & Q";
      value : 0.381087;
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
      capacitance : 0.00187704;
      rise_capacitance : 0.00187758;
      fall_capacitance : 0.0018765;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0184452, 0.0183007, 0.0179083, 0.0182059, 0.021226");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0274151, 0.0271193, 0.0269246, 0.0274762, 0.0307005");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.149479, 0.25, 2.5");
        }
        fall_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.329167, 0.346484, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00174161;
      rise_capacitance : 0.00176095;
      fall_capacitance : 0.00172226;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0147398, 0.014659, 0.0145226, 0.0148084, 0.0170545");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0182531, 0.0181181, 0.0179939, 0.0183053, 0.0207844");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("-0.00183506, -0.0018596, -0.00186917, -0.00186825, -0.00185722");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00184856, 0.00187051, 0.00188383, 0.00189133, 0.00189583");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.0726562, 0.0998698, 0.125749", \
            "0.0404948, 0.0701823, 0.0857096", \
            "0.133659, 0.152214, 0.152214" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.1625, 0.20332, 0.560449", \
            "0.117969, 0.1625, 0.519629", \
            "0.0920898, 0.137858, 0.500163" \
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
            "-0.025, -0.0546875, -0.0339844", \
            "-0.00891927, -0.0348958, -0.00901693", \
            "-0.0969076, -0.117936, -0.0972331" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.0289063, -0.0746745, -0.369694", \
            "-0.00292969, -0.044987, -0.345182", \
            "0.00742187, -0.0395833, -0.324251" \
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
            "0.283064, 0.296466, 0.340687, 0.492964, 0.971725", \
            "0.292697, 0.306127, 0.350336, 0.502587, 0.981355", \
            "0.321284, 0.334722, 0.378953, 0.53119, 1.00995", \
            "0.353029, 0.366487, 0.410698, 0.563046, 1.04176", \
            "0.341337, 0.354815, 0.399066, 0.551409, 1.03014" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.029499, 0.0427036, 0.0997552, 0.322507, 1.03693", \
            "0.0296463, 0.0428214, 0.09978, 0.322508, 1.03693", \
            "0.0296754, 0.0429199, 0.100061, 0.322597, 1.03695", \
            "0.0297116, 0.0429373, 0.0999418, 0.322918, 1.03702", \
            "0.029829, 0.0430412, 0.100169, 0.322759, 1.03697" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.29276, 0.303324, 0.333269, 0.416205, 0.662028", \
            "0.302211, 0.31278, 0.342731, 0.425667, 0.671484", \
            "0.330285, 0.34086, 0.370853, 0.453807, 0.699614", \
            "0.361788, 0.372383, 0.402363, 0.48532, 0.731136", \
            "0.349576, 0.360158, 0.390168, 0.473118, 0.71895" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0203192, 0.0282443, 0.0549008, 0.150378, 0.470114", \
            "0.0203776, 0.0283397, 0.0550001, 0.150401, 0.470119", \
            "0.0203996, 0.0283838, 0.0551505, 0.150693, 0.470186", \
            "0.0204155, 0.0283926, 0.0550911, 0.150704, 0.470514", \
            "0.0204429, 0.0284177, 0.055162, 0.150806, 0.470494" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0270958, 0.0271596, 0.027367, 0.0276262, 0.0272621", \
            "0.0270728, 0.0271378, 0.0273437, 0.0276023, 0.0272353", \
            "0.026921, 0.0269728, 0.0271623, 0.0274483, 0.0270795", \
            "0.0267836, 0.0268288, 0.0269823, 0.027281, 0.0269851", \
            "0.0267039, 0.02674, 0.026893, 0.0271872, 0.0271211" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.025024, 0.0251793, 0.0255537, 0.0259872, 0.0262501", \
            "0.0250184, 0.0251752, 0.0255457, 0.0259799, 0.0262438", \
            "0.0250419, 0.0252021, 0.0255802, 0.0259996, 0.026263", \
            "0.0252369, 0.0253925, 0.0257682, 0.0261851, 0.0264464", \
            "0.0256333, 0.0257858, 0.0261522, 0.0265551, 0.0268115" \
          );
        }
      }
    }
  }
  cell (RETDFF2P_X1) {
    area : 84.456;
    cell_leakage_power : 0.559938;
    leakage_power () {
      when : "!CLK & !D & !SAVE & !RESTORE & !Q";
      value : 0.722582;
    }
    leakage_power () {
      when : "!CLK & !D & !SAVE & !RESTORE & Q";
      value : 0.725742;
    }
    leakage_power () {
      when : "!CLK & D & !SAVE & !RESTORE & !Q";
      value : 0.43109;
    }
    leakage_power () {
      when : "!CLK & D & !SAVE & !RESTORE & Q";
      value : 0.38979;
    }
    leakage_power () {
      when : "CLK & !D & !SAVE & !RESTORE & !Q";
      value : 0.707234;
    }
    leakage_power () {
      when : "CLK & !D & !SAVE & !RESTORE & Q";
      value : 0.406173;
    }
    leakage_power () {
      when : "CLK & D & !SAVE & !RESTORE & !Q";
      value : 0.708711;
    }
    leakage_power () {
      when : "CLK & D & !SAVE & !RESTORE & Q";
      value : 0.388183;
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
      capacitance : 0.0019646;
      rise_capacitance : 0.00196469;
      fall_capacitance : 0.00196451;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0192586, 0.0190877, 0.0186212, 0.0188639, 0.0218659");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.027964, 0.0276276, 0.027397, 0.0279038, 0.0311402");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.219792, 0.25, 2.5");
        }
        fall_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.321354, 0.336133, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00164053;
      rise_capacitance : 0.00166022;
      fall_capacitance : 0.00162084;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0145363, 0.0144584, 0.0143446, 0.0146663, 0.0169644");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.017056, 0.0169291, 0.0168044, 0.0171164, 0.0195695");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("-0.00194089, -0.00196591, -0.00197452, -0.00197433, -0.00196468");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00195687, 0.00197912, 0.00199188, 0.00199855, 0.00200314");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.0492187, 0.0764323, 0.0919596", \
            "0.0257161, 0.0529297, 0.0529297", \
            "0.11888, 0.138672, 0.123145" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.150781, 0.192839, 0.544792", \
            "0.108724, 0.152018, 0.509147", \
            "0.0828451, 0.131087, 0.488216" \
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
            "-0.025, -0.0534505, -0.0275716", \
            "-0.0101563, -0.0336589, -0.00260417", \
            "-0.10332, -0.125586, -0.0945313" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.0328125, -0.0761068, -0.381478", \
            "-0.003125, -0.0464193, -0.356966", \
            "0.0124023, -0.0358398, -0.330859" \
          );
        }
      }
    }
    pin (SAVE) {
      direction : input;
      capacitance : 0.00162062;
      rise_capacitance : 0.00160971;
      fall_capacitance : 0.00163152;
      max_transition : 1.5;
      related_power_pin : VDDB;
      related_ground_pin : VSS;
      retention_pin (save, "0");
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("-0.00122698, -0.00122897, -0.00123572, -0.00125158, -0.00127969");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00124206, 0.00124177, 0.00124386, 0.00124672, 0.00124777");
        }
      }
    }
    pin (RESTORE) {
      direction : input;
      capacitance : 0.0043081;
      rise_capacitance : 0.00433003;
      fall_capacitance : 0.00428618;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (restore, "0");
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000421314, 0.000189541, -3.30553e-05, 0.000531006, 0.00368219");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0127723, 0.0123221, 0.0122079, 0.0129482, 0.0159544");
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
            "0.362159, 0.377068, 0.422645, 0.574793, 1.05435", \
            "0.371872, 0.386799, 0.432379, 0.584514, 1.06406", \
            "0.400429, 0.415391, 0.460986, 0.613122, 1.09265", \
            "0.43125, 0.446217, 0.491825, 0.643977, 1.12351", \
            "0.418633, 0.433599, 0.479229, 0.631414, 1.1109" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0337532, 0.0468365, 0.101202, 0.321769, 1.03636", \
            "0.0338513, 0.0469541, 0.101249, 0.321772, 1.03636", \
            "0.0338594, 0.0470395, 0.101404, 0.321853, 1.03637", \
            "0.0338889, 0.0470395, 0.101407, 0.322166, 1.03646", \
            "0.0340047, 0.0471526, 0.101367, 0.322115, 1.03645" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.339116, 0.351269, 0.38411, 0.469297, 0.715352", \
            "0.348457, 0.360606, 0.393463, 0.478646, 0.724695", \
            "0.375719, 0.387862, 0.42072, 0.505991, 0.751982", \
            "0.405504, 0.417643, 0.450518, 0.535748, 0.781742", \
            "0.391247, 0.403396, 0.436243, 0.521474, 0.767431" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0235245, 0.0321346, 0.0587334, 0.1521, 0.469761", \
            "0.0235656, 0.0321743, 0.0588218, 0.152123, 0.469767", \
            "0.0235626, 0.0321726, 0.0588743, 0.152473, 0.469848", \
            "0.0235798, 0.0321721, 0.0588627, 0.152429, 0.470175", \
            "0.023572, 0.0321806, 0.0588783, 0.152444, 0.470111" \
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
            "0.0291068, 0.0292746, 0.0294892, 0.0298119, 0.0300862", \
            "0.0291187, 0.0292797, 0.0294869, 0.0298091, 0.0300828", \
            "0.0290513, 0.0291715, 0.0293388, 0.0296829, 0.0299607", \
            "0.0290532, 0.0290746, 0.0291683, 0.029502, 0.0297938", \
            "0.0290547, 0.0290391, 0.0291051, 0.0294242, 0.0297095" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0362616, 0.0363494, 0.0366196, 0.0368915, 0.0370318", \
            "0.0362437, 0.0363312, 0.0366002, 0.0368718, 0.0370124", \
            "0.0362256, 0.0363222, 0.0366026, 0.0368529, 0.0369942", \
            "0.0363502, 0.0364432, 0.0367216, 0.036973, 0.0371052", \
            "0.0366823, 0.036768, 0.0370348, 0.037276, 0.0374019" \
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
            "0.36444, 0.379518, 0.425258, 0.577291, 1.05732", \
            "0.374157, 0.389251, 0.434995, 0.587013, 1.06703", \
            "0.402739, 0.41785, 0.463631, 0.615623, 1.09563", \
            "0.433568, 0.448684, 0.494469, 0.646475, 1.1265", \
            "0.420988, 0.436113, 0.481905, 0.633886, 1.11392" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0338165, 0.0468871, 0.101136, 0.321833, 1.03671", \
            "0.0339338, 0.0470138, 0.101182, 0.321833, 1.03671", \
            "0.0339785, 0.0470869, 0.101324, 0.321865, 1.03672", \
            "0.0339625, 0.0470911, 0.101268, 0.321895, 1.0368", \
            "0.0340182, 0.0471605, 0.101278, 0.321909, 1.03681" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.33775, 0.349842, 0.382524, 0.467634, 0.713319", \
            "0.347095, 0.35919, 0.391884, 0.476996, 0.722673", \
            "0.374409, 0.386497, 0.419207, 0.504336, 0.75", \
            "0.404216, 0.416313, 0.449022, 0.534149, 0.779815", \
            "0.389971, 0.402075, 0.434791, 0.519916, 0.765575" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0233715, 0.0319118, 0.0585352, 0.152132, 0.469457", \
            "0.0234111, 0.0319611, 0.0586019, 0.152154, 0.469464", \
            "0.0233965, 0.0319508, 0.058657, 0.152417, 0.46956", \
            "0.0234099, 0.0319483, 0.0586582, 0.152379, 0.469725", \
            "0.0234259, 0.0319718, 0.0586709, 0.152329, 0.469798" \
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
            "0.0762698, 0.0774807, 0.0781112, 0.0784946, 0.0787905", \
            "0.0764239, 0.0775106, 0.0781116, 0.0784935, 0.078789", \
            "0.0768068, 0.0774934, 0.0779804, 0.0783618, 0.0786618", \
            "0.077475, 0.077624, 0.0778535, 0.0782075, 0.0785173", \
            "0.077704, 0.077706, 0.0778237, 0.0781471, 0.0784541" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0780785, 0.081189, 0.0821459, 0.0824448, 0.0825702", \
            "0.0784766, 0.0812429, 0.0821271, 0.0824236, 0.0825508", \
            "0.0798485, 0.0814667, 0.0821311, 0.0824047, 0.082529", \
            "0.0816553, 0.0818704, 0.08224, 0.0825109, 0.0826283", \
            "0.0821672, 0.0822641, 0.0825661, 0.0828091, 0.0829219" \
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
            "0.441911, 0.458148, 0.505102, 0.657567, 1.13793", \
            "0.452593, 0.468847, 0.515816, 0.66826, 1.14862", \
            "0.474451, 0.490733, 0.537745, 0.690195, 1.17053", \
            "0.48676, 0.502978, 0.549919, 0.702445, 1.1827", \
            "0.44984, 0.466104, 0.513098, 0.665631, 1.14599" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0370173, 0.0502092, 0.102855, 0.322047, 1.03651", \
            "0.0371064, 0.0503307, 0.1029, 0.32205, 1.03651", \
            "0.0371655, 0.0504456, 0.103097, 0.322093, 1.03653", \
            "0.0369567, 0.050235, 0.102946, 0.322249, 1.03661", \
            "0.0371285, 0.0503949, 0.103091, 0.322447, 1.03663" \
          );
        }
      }
      internal_power () {
        related_pin : "RESTORE";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0294569, 0.0303153, 0.0311759, 0.0314761, 0.0320858", \
            "0.0295841, 0.0304244, 0.0312586, 0.0315547, 0.0321661", \
            "0.0298902, 0.0305655, 0.031224, 0.0315304, 0.0321353", \
            "0.0307986, 0.0310019, 0.0312058, 0.03148, 0.0320221", \
            "0.0312682, 0.0312201, 0.0312057, 0.0314588, 0.0318236" \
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
            "0.203735, 0.215494, 0.247763, 0.332388, 0.578048", \
            "0.211435, 0.2232, 0.255483, 0.340121, 0.585793", \
            "0.234796, 0.246559, 0.278911, 0.363594, 0.609197", \
            "0.282784, 0.29478, 0.327595, 0.412618, 0.658248", \
            "0.306406, 0.319199, 0.353576, 0.440101, 0.685937" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0228356, 0.0311429, 0.0580737, 0.151969, 0.469734", \
            "0.0228856, 0.0312116, 0.0581707, 0.151993, 0.46974", \
            "0.0229091, 0.0312401, 0.0582958, 0.152274, 0.469828", \
            "0.0237326, 0.0320713, 0.0589424, 0.152383, 0.47013", \
            "0.0263584, 0.0348588, 0.0614385, 0.15374, 0.47016" \
          );
        }
      }
      internal_power () {
        related_pin : "RESTORE";
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0350067, 0.0350879, 0.0353187, 0.0353768, 0.0353265", \
            "0.034972, 0.0350546, 0.0352838, 0.0353378, 0.0352885", \
            "0.0347645, 0.0348559, 0.0350958, 0.0351353, 0.0350808", \
            "0.0347409, 0.0348144, 0.0350492, 0.0351371, 0.0350535", \
            "0.0365489, 0.0365744, 0.0367715, 0.0369182, 0.0368274" \
          );
        }
      }
    }
  }
}
