/* Written by python3 -m ebb.characterise; do not edit. */
/* INV_X1 from build/extracted/INV_X1.spice, sha256 a8bbe00ece4b */
/* BUF_X2 from build/extracted/BUF_X2.spice, sha256 aa9c1583a6ed */
/* TIE_X1 from build/extracted/TIE_X1.spice, sha256 e6fba142e789 */
/* DFF_X1 from build/extracted/DFF_X1.spice, sha256 fa2271dc9986 */
/* RETDFF2P_X1 from build/extracted/RETDFF2P_X1.spice, sha256 40c50f89bce1 */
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
    area : 41.2896;
    cell_leakage_power : 0.249775;
    leakage_power () {
      when : "!CLK & !D & !Q";
      value : 0.398086;
    }
    leakage_power () {
      when : "!CLK & !D & Q";
      value : 0.0988511;
    }
    leakage_power () {
      when : "!CLK & D & !Q";
      value : 0.422937;
    }
    leakage_power () {
      when : "!CLK & D & Q";
      value : 0.0792278;
    }
    leakage_power () {
      when : "CLK & !D & !Q";
      value : 0.384045;
    }
    leakage_power () {
      when : "CLK & !D & Q";
      value : 0.0921089;
    }
    leakage_power () {
      when : "CLK & D & !Q";
      value : 0.429486;
    }
    leakage_power () {
      when : "CLK & D & Q";
      value : 0.0934587;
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
      capacitance : 0.00195213;
      rise_capacitance : 0.00195243;
      fall_capacitance : 0.00195183;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.017579, 0.0174495, 0.0170646, 0.0172397, 0.0198307");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0278963, 0.0275724, 0.0272816, 0.0276768, 0.0305889");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.133854, 0.25, 2.5");
        }
        fall_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.258854, 0.289185, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00206364;
      rise_capacitance : 0.00206317;
      fall_capacitance : 0.00206412;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0133874, 0.0132756, 0.0131936, 0.0137031, 0.016557");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0215285, 0.021317, 0.0211936, 0.0218633, 0.0249827");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000356333, 0.0001698, 0.000137934, 0.00104655, 0.0046413");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0062344, 0.0059914, 0.00609717, 0.00705178, 0.0104829");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.115625, 0.149023, 0.19043", \
            "0.0649089, 0.100781, 0.142187", \
            "0.0959635, 0.125651, 0.15153" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.0882812, 0.142708, 0.536068", \
            "0.0511719, 0.108073, 0.501432", \
            "0.0201172, 0.0757812, 0.463965" \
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
            "-0.0289063, -0.0660156, -0.0711914", \
            "-0.0078776, -0.042513, -0.042513", \
            "-0.0596354, -0.0917969, -0.0969727" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.0210938, -0.0767578, -0.39248", \
            "0.0135417, -0.0433594, -0.374609", \
            "0.0497721, -0.00960286, -0.340853" \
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
            "0.250445, 0.263861, 0.307741, 0.460556, 0.942778", \
            "0.260136, 0.273584, 0.317454, 0.470245, 0.952463", \
            "0.291646, 0.305093, 0.349001, 0.501786, 0.983979", \
            "0.336413, 0.349885, 0.393785, 0.546656, 1.02879", \
            "0.349588, 0.363079, 0.406986, 0.559821, 1.04203" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.026514, 0.0396997, 0.0970278, 0.321663, 1.04099", \
            "0.0265989, 0.0398099, 0.0970525, 0.321668, 1.041", \
            "0.0265906, 0.0398418, 0.0971741, 0.321755, 1.04102", \
            "0.0266209, 0.0398582, 0.0971143, 0.322027, 1.0411", \
            "0.0267927, 0.0399941, 0.0972366, 0.322073, 1.04106" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.31195, 0.325107, 0.360448, 0.450468, 0.705077", \
            "0.321578, 0.334738, 0.37009, 0.460106, 0.714706", \
            "0.353207, 0.36637, 0.401789, 0.491862, 0.746392", \
            "0.397342, 0.410518, 0.445901, 0.536059, 0.790571", \
            "0.408797, 0.422007, 0.457399, 0.54754, 0.802069" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0246568, 0.0337848, 0.06249, 0.159358, 0.486099", \
            "0.0247059, 0.0338371, 0.0625663, 0.159378, 0.486102", \
            "0.0247049, 0.0338833, 0.0626635, 0.159764, 0.486173", \
            "0.0247091, 0.0338586, 0.0626853, 0.159666, 0.48646", \
            "0.0247314, 0.0338996, 0.0627219, 0.159676, 0.48646" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0179451, 0.0180051, 0.0182244, 0.0185507, 0.0187359", \
            "0.0179462, 0.0180076, 0.0182256, 0.0185503, 0.0187343", \
            "0.0178514, 0.017905, 0.0181036, 0.0184501, 0.0186397", \
            "0.0177541, 0.0178026, 0.0179804, 0.01832, 0.0185235", \
            "0.0177427, 0.0177841, 0.0179516, 0.0182858, 0.018494" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0217595, 0.0218163, 0.0220739, 0.0223303, 0.0224595", \
            "0.0217452, 0.0218024, 0.0220588, 0.0223144, 0.022444", \
            "0.021731, 0.0217955, 0.0220591, 0.0223007, 0.0224301", \
            "0.0219076, 0.0219711, 0.0222374, 0.0224773, 0.0226", \
            "0.0222856, 0.0223464, 0.0226056, 0.0228393, 0.0229601" \
          );
        }
      }
    }
  }
  cell (RETDFF2P_X1) {
    area : 86.3328;
    cell_leakage_power : 0.258346;
    leakage_power () {
      when : "!CLK & !D & !SAVE & !RESTORE & !Q";
      value : 0.407999;
    }
    leakage_power () {
      when : "!CLK & !D & !SAVE & !RESTORE & Q";
      value : 0.105745;
    }
    leakage_power () {
      when : "!CLK & D & !SAVE & !RESTORE & !Q";
      value : 0.432831;
    }
    leakage_power () {
      when : "!CLK & D & !SAVE & !RESTORE & Q";
      value : 0.0861227;
    }
    leakage_power () {
      when : "CLK & !D & !SAVE & !RESTORE & !Q";
      value : 0.394475;
    }
    leakage_power () {
      when : "CLK & !D & !SAVE & !RESTORE & Q";
      value : 0.0992971;
    }
    leakage_power () {
      when : "CLK & D & !SAVE & !RESTORE & !Q";
      value : 0.439911;
    }
    leakage_power () {
      when : "CLK & D & !SAVE & !RESTORE & Q";
      value : 0.100384;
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
      capacitance : 0.00192788;
      rise_capacitance : 0.00192807;
      fall_capacitance : 0.00192769;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0178517, 0.0177118, 0.0173116, 0.0174985, 0.0201358");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0265739, 0.0262594, 0.0259866, 0.026418, 0.0293881");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.251042, 0.25, 2.5");
        }
        fall_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.227604, 0.277214, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00189946;
      rise_capacitance : 0.00189977;
      fall_capacitance : 0.00189915;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0132754, 0.0131729, 0.0131121, 0.0136543, 0.0165559");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0206853, 0.0204932, 0.0203915, 0.0210852, 0.0242125");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000527784, 0.000356783, 0.000345735, 0.00127374, 0.0048886");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00578723, 0.00556761, 0.00568702, 0.00665087, 0.0101018");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.0570312, 0.0916667, 0.127897", \
            "0.0273437, 0.0619792, 0.0878581", \
            "0.0842773, 0.111491, 0.127018" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.084375, 0.140039, 0.528223", \
            "0.0485026, 0.106641, 0.494824", \
            "0.0226237, 0.0819987, 0.459831" \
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
            "-0.0289063, -0.0635417, -0.0635417", \
            "-0.0078776, -0.041276, -0.041276", \
            "-0.0648112, -0.0969727, -0.102148" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.0289063, -0.0870443, -0.428646", \
            "0.00572917, -0.0511719, -0.397949", \
            "0.0316081, -0.0265299, -0.362956" \
          );
        }
      }
    }
    pin (SAVE) {
      direction : input;
      capacitance : 0.0016189;
      rise_capacitance : 0.0016082;
      fall_capacitance : 0.0016296;
      max_transition : 1.5;
      related_power_pin : VDDB;
      related_ground_pin : VSS;
      retention_pin (save, "0");
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("-0.00122945, -0.00123149, -0.00123829, -0.00125382, -0.00128137");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00124334, 0.00124275, 0.00124439, 0.00124708, 0.00124777");
        }
      }
    }
    pin (RESTORE) {
      direction : input;
      capacitance : 0.00431942;
      rise_capacitance : 0.00434011;
      fall_capacitance : 0.00429873;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (restore, "0");
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000452467, 0.000218964, -3.17935e-06, 0.000563939, 0.0037218");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0126511, 0.0121985, 0.0120889, 0.0128407, 0.0158694");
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
            "0.394209, 0.40994, 0.456423, 0.609439, 1.09195", \
            "0.403916, 0.419657, 0.46615, 0.619151, 1.10166", \
            "0.43495, 0.45072, 0.49725, 0.650253, 1.13272", \
            "0.476184, 0.49194, 0.538483, 0.691515, 1.17398", \
            "0.484361, 0.500114, 0.546654, 0.69971, 1.18214" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0350539, 0.048304, 0.102074, 0.323252, 1.04226", \
            "0.03517, 0.048437, 0.102126, 0.323253, 1.04227", \
            "0.0351828, 0.048504, 0.10228, 0.323316, 1.04227", \
            "0.0351858, 0.048528, 0.102313, 0.323634, 1.04231", \
            "0.0352057, 0.0485499, 0.102287, 0.323618, 1.04235" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.386241, 0.40166, 0.442751, 0.54099, 0.799237", \
            "0.395858, 0.411274, 0.452367, 0.550611, 0.808852", \
            "0.42689, 0.442317, 0.483414, 0.58175, 0.839946", \
            "0.468214, 0.483622, 0.524726, 0.623143, 0.881293", \
            "0.475756, 0.491168, 0.532266, 0.630642, 0.888756" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.031033, 0.0416591, 0.0724348, 0.16865, 0.488902", \
            "0.0310918, 0.0417251, 0.0724958, 0.168674, 0.488907", \
            "0.031074, 0.0417167, 0.0726067, 0.169037, 0.488966", \
            "0.0310782, 0.041721, 0.0726211, 0.169108, 0.489294", \
            "0.0310896, 0.0417384, 0.0726316, 0.169103, 0.489291" \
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
            "0.0262535, 0.0267808, 0.0273434, 0.0276564, 0.0279125", \
            "0.0262943, 0.0268061, 0.0273505, 0.027661, 0.0279171", \
            "0.0263577, 0.0267904, 0.0272418, 0.0275711, 0.0278296", \
            "0.026795, 0.0269461, 0.0271316, 0.0274437, 0.0277172", \
            "0.0271092, 0.0270831, 0.0271173, 0.0274096, 0.0276756" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0339092, 0.0338853, 0.0340621, 0.0343304, 0.0344814", \
            "0.0338995, 0.0338737, 0.0340496, 0.034318, 0.0344683", \
            "0.0338916, 0.0338665, 0.0340485, 0.0343071, 0.0344567", \
            "0.0340102, 0.0339763, 0.0341662, 0.034418, 0.0345575", \
            "0.0343188, 0.034279, 0.0344545, 0.0346962, 0.0348334" \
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
            "0.396923, 0.412851, 0.459554, 0.61243, 1.09539", \
            "0.406627, 0.42257, 0.469285, 0.622146, 1.1051", \
            "0.437687, 0.453631, 0.500385, 0.653221, 1.13618", \
            "0.47892, 0.494868, 0.541621, 0.694469, 1.17742", \
            "0.487132, 0.503071, 0.54983, 0.702651, 1.18563" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0352111, 0.0484453, 0.102069, 0.323242, 1.04266", \
            "0.0353304, 0.0485748, 0.102121, 0.323247, 1.04266", \
            "0.0353311, 0.0486452, 0.102291, 0.323303, 1.04267", \
            "0.0353501, 0.0486479, 0.102264, 0.323314, 1.04276", \
            "0.0353458, 0.048646, 0.102309, 0.323305, 1.04272" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.383694, 0.399146, 0.440234, 0.538621, 0.796576", \
            "0.393305, 0.408757, 0.449854, 0.548246, 0.806195", \
            "0.424374, 0.439825, 0.480958, 0.57935, 0.837285", \
            "0.46567, 0.481126, 0.522272, 0.620673, 0.878616", \
            "0.473237, 0.488695, 0.529832, 0.628243, 0.886173" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0311907, 0.0417238, 0.0724703, 0.16899, 0.488493", \
            "0.0312407, 0.0417811, 0.0725485, 0.169015, 0.488501", \
            "0.0312307, 0.0417926, 0.0726214, 0.169229, 0.488584", \
            "0.0312402, 0.0417978, 0.0726188, 0.16929, 0.488789", \
            "0.0312754, 0.0418293, 0.0726288, 0.169211, 0.488784" \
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
            "0.0724618, 0.0759805, 0.0777051, 0.0781432, 0.0784253", \
            "0.0729369, 0.0760664, 0.0777136, 0.0781467, 0.0784303", \
            "0.0742623, 0.0762544, 0.0776185, 0.0780424, 0.0783269", \
            "0.0764329, 0.0769779, 0.0775714, 0.0779273, 0.0782258", \
            "0.0774809, 0.0774802, 0.0775903, 0.0778962, 0.0781823" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0712414, 0.0787149, 0.0804897, 0.0806922, 0.0807885", \
            "0.0722069, 0.0788846, 0.0804781, 0.0806805, 0.0807761", \
            "0.0753934, 0.0794356, 0.0804762, 0.0806641, 0.0807586", \
            "0.0799512, 0.0802838, 0.080586, 0.0807715, 0.0808554", \
            "0.0806979, 0.0807029, 0.0808883, 0.0810477, 0.0811287" \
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
            "0.408973, 0.425033, 0.471744, 0.624947, 1.10813", \
            "0.419677, 0.435754, 0.482475, 0.635665, 1.11884", \
            "0.441132, 0.457233, 0.503993, 0.65718, 1.14036", \
            "0.453582, 0.469578, 0.516226, 0.669421, 1.15259", \
            "0.415822, 0.431917, 0.478646, 0.631886, 1.11515" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0355065, 0.0486631, 0.101983, 0.323202, 1.04224", \
            "0.0356247, 0.0488026, 0.102028, 0.323208, 1.04224", \
            "0.0356489, 0.0488636, 0.102208, 0.323277, 1.04226", \
            "0.0353409, 0.0485488, 0.102061, 0.323581, 1.04233", \
            "0.0356172, 0.0488469, 0.102211, 0.323616, 1.04237" \
          );
        }
      }
      internal_power () {
        related_pin : "RESTORE";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0284512, 0.0290365, 0.0295953, 0.029872, 0.030428", \
            "0.028567, 0.0291373, 0.0296774, 0.0299524, 0.0305091", \
            "0.0287747, 0.029216, 0.0296317, 0.029923, 0.0304717", \
            "0.029394, 0.0295022, 0.0296258, 0.0298924, 0.0303897", \
            "0.0296128, 0.0295693, 0.029574, 0.0298249, 0.0301674" \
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
            "0.248555, 0.263525, 0.304128, 0.40198, 0.659861", \
            "0.256267, 0.271238, 0.31185, 0.409711, 0.667616", \
            "0.279024, 0.294002, 0.334664, 0.432597, 0.690421", \
            "0.325726, 0.340772, 0.381569, 0.479554, 0.737456", \
            "0.349159, 0.364601, 0.406184, 0.505293, 0.763136" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0302926, 0.0405816, 0.0717872, 0.168582, 0.488887", \
            "0.0303507, 0.040657, 0.0718432, 0.168615, 0.488891", \
            "0.0303671, 0.0407202, 0.0720874, 0.168987, 0.48896", \
            "0.0307324, 0.0410559, 0.0722112, 0.168915, 0.489302", \
            "0.0322753, 0.0426509, 0.0738916, 0.169935, 0.488945" \
          );
        }
      }
      internal_power () {
        related_pin : "RESTORE";
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0324479, 0.0324096, 0.0325607, 0.0326579, 0.0326061", \
            "0.0324105, 0.0323714, 0.0325223, 0.0326174, 0.0325667", \
            "0.0321828, 0.0321485, 0.0323001, 0.0323889, 0.0323337", \
            "0.03202, 0.0319702, 0.0321267, 0.0322489, 0.0321637", \
            "0.0334874, 0.0334107, 0.0335241, 0.0336755, 0.0335939" \
          );
        }
      }
    }
  }
}
