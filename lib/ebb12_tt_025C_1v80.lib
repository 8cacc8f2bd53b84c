/* Written by python3 -m ebb.characterise; do not edit. */
/* INV_X1 from build/extracted/INV_X1.spice, sha256 a8bbe00ece4b */
/* BUF_X2 from build/extracted/BUF_X2.spice, sha256 aa9c1583a6ed */
/* TIE_X1 from build/extracted/TIE_X1.spice, sha256 e6fba142e789 */
/* DFF_X1 from build/extracted/DFF_X1.spice, sha256 fa2271dc9986 */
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
            "0.00597557, 0.00617853, 0.00640381, 0.00650851, 0.0065399", \
            "0.00580613, 0.00589494, 0.0061443, 0.00638977, 0.00649576", \
            "0.00634319, 0.00624568, 0.00611262, 0.00622454, 0.0063944", \
            "0.00894822, 0.0085689, 0.00782806, 0.0069464, 0.00654777", \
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
            "0.00155601, 0.000971268, 8.47083e-05, -0.000302073, -0.000355995", \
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
            "0.0108837, 0.0107579, 0.0107398, 0.0112087, 0.0116528", \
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
      capacitance : 0.00195375;
      rise_capacitance : 0.00195457;
      fall_capacitance : 0.00195293;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0175141, 0.0174441, 0.0170647, 0.0172404, 0.0198314");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0279204, 0.0275765, 0.0272847, 0.0275517, 0.0305953");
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
      capacitance : 0.00206366;
      rise_capacitance : 0.00206317;
      fall_capacitance : 0.00206416;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.013388, 0.0132763, 0.0131942, 0.0137042, 0.0165587");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0215311, 0.0213195, 0.0212891, 0.0218644, 0.0253914");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000357076, 0.00017057, 0.000138785, 0.0010476, 0.00464264");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00623466, 0.00599166, 0.00609745, 0.0070521, 0.0104832");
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
            "0.0179542, 0.0180102, 0.0182277, 0.0185539, 0.0187392", \
            "0.0179552, 0.0180127, 0.018229, 0.0185535, 0.0187375", \
            "0.0178594, 0.0179098, 0.0181069, 0.0184531, 0.0186426", \
            "0.0177594, 0.0178069, 0.0179837, 0.0183222, 0.0185249", \
            "0.0177484, 0.0177894, 0.0179559, 0.0182887, 0.0184965" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0218949, 0.0219278, 0.0225723, 0.0225488, 0.022746", \
            "0.0217618, 0.0218168, 0.0220708, 0.0223278, 0.0224562", \
            "0.0217377, 0.0218009, 0.0220628, 0.0223036, 0.0224332", \
            "0.0219148, 0.0219772, 0.0222415, 0.0224799, 0.0225988", \
            "0.0222931, 0.0223534, 0.022611, 0.0228432, 0.0229636" \
          );
        }
      }
    }
  }
}
