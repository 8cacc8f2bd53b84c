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
  cell (RETDFF2P_X1) {
    area : 86.3328;
    cell_leakage_power : 0.263389;
    leakage_power () {
      when : "!CLK & !D & !SAVE & !RESTORE & !Q";
      value : 0.419158;
    }
    leakage_power () {
      when : "!CLK & !D & !SAVE & !RESTORE & Q";
      value : 0.104656;
    }
    leakage_power () {
      when : "!CLK & D & !SAVE & !RESTORE & !Q";
      value : 0.444009;
    }
    leakage_power () {
      when : "!CLK & D & !SAVE & !RESTORE & Q";
      value : 0.0850376;
    }
    leakage_power () {
      when : "CLK & !D & !SAVE & !RESTORE & !Q";
      value : 0.405648;
    }
    leakage_power () {
      when : "CLK & !D & !SAVE & !RESTORE & Q";
      value : 0.0982053;
    }
    leakage_power () {
      when : "CLK & D & !SAVE & !RESTORE & !Q";
      value : 0.451086;
    }
    leakage_power () {
      when : "CLK & D & !SAVE & !RESTORE & Q";
      value : 0.0993103;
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
      capacitance : 0.00192959;
      rise_capacitance : 0.00193144;
      fall_capacitance : 0.00192773;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0178128, 0.0177262, 0.0173312, 0.0175112, 0.0201399");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0266023, 0.0262564, 0.0259848, 0.0263471, 0.029403");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.266667, 0.258203, 2.5");
        }
        fall_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.227604, 0.277214, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0018995;
      rise_capacitance : 0.00189972;
      fall_capacitance : 0.00189928;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.013279, 0.0131779, 0.0131181, 0.0136631, 0.0165742");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0206888, 0.0204969, 0.0204336, 0.0210899, 0.0244493");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000529478, 0.000357105, 0.000347422, 0.00127602, 0.00489119");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00578809, 0.00556869, 0.00568741, 0.00665206, 0.0101028");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.06875, 0.103385, 0.144792", \
            "0.0328776, 0.06875, 0.0998047", \
            "0.0846354, 0.11556, 0.131087" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.084375, 0.141276, 0.52946", \
            "0.0497396, 0.107878, 0.496061", \
            "0.0238607, 0.0832357, 0.461068" \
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
            "-0.0078776, -0.041276, -0.0361003", \
            "-0.0648112, -0.0969727, -0.102148" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.0210938, -0.0817057, -0.412956", \
            "0.00983073, -0.0470703, -0.383496", \
            "0.0357096, -0.0199544, -0.351204" \
          );
        }
      }
    }
    pin (SAVE) {
      direction : input;
      capacitance : 0.00162087;
      rise_capacitance : 0.00161192;
      fall_capacitance : 0.00162982;
      max_transition : 1.5;
      related_power_pin : VDDB;
      related_ground_pin : VSS;
      retention_pin (save, "0");
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("-0.00138906, -0.00123699, -0.00123807, -0.00125261, -0.00127778");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00118879, 0.001188, 0.00124643, 0.00124905, 0.00125065");
        }
      }
    }
    pin (RESTORE) {
      direction : input;
      capacitance : 0.00434616;
      rise_capacitance : 0.00439317;
      fall_capacitance : 0.00429914;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (restore, "0");
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("-0.000889843, 0.000185151, -5.29107e-06, 0.000564296, 0.00372452");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0126582, 0.0122064, 0.0122065, 0.0128541, 0.0161413");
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
            "0.372552, 0.388448, 0.435195, 0.588427, 1.07125", \
            "0.382247, 0.398153, 0.44491, 0.598126, 1.08094", \
            "0.412919, 0.428837, 0.475636, 0.628844, 1.11163", \
            "0.453521, 0.469445, 0.516249, 0.669502, 1.15224", \
            "0.461121, 0.477057, 0.523843, 0.677098, 1.15979" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0350548, 0.0483011, 0.102076, 0.323252, 1.04226", \
            "0.035158, 0.0484231, 0.102126, 0.323256, 1.04227", \
            "0.0351749, 0.0485115, 0.102301, 0.323324, 1.04227", \
            "0.0351823, 0.0485278, 0.102306, 0.323638, 1.04231", \
            "0.0352087, 0.0485417, 0.10229, 0.323551, 1.04235" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.383124, 0.398475, 0.439422, 0.537458, 0.795517", \
            "0.39274, 0.408084, 0.449042, 0.547079, 0.805133", \
            "0.423807, 0.439153, 0.480107, 0.578264, 0.836271", \
            "0.465115, 0.480458, 0.521443, 0.619682, 0.877659", \
            "0.472638, 0.487989, 0.528986, 0.627232, 0.885197" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0307749, 0.0414008, 0.072206, 0.168527, 0.488876", \
            "0.0308496, 0.0414692, 0.0722836, 0.168555, 0.488882", \
            "0.0308247, 0.0414699, 0.0723819, 0.168971, 0.488938", \
            "0.0308236, 0.0414671, 0.0723882, 0.168984, 0.489212", \
            "0.0308426, 0.0414787, 0.0724198, 0.16898, 0.489217" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0267663, 0.0272413, 0.0277359, 0.0280207, 0.0282559", \
            "0.0268182, 0.0272726, 0.027745, 0.0280264, 0.0282614", \
            "0.0269069, 0.027268, 0.0276367, 0.0279371, 0.0281744", \
            "0.0273123, 0.0274095, 0.0275354, 0.0278171, 0.0280668", \
            "0.0275457, 0.0275113, 0.0275258, 0.0277989, 0.0280424" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0332981, 0.0333607, 0.0334814, 0.0340253, 0.0340309", \
            "0.0331808, 0.0331481, 0.0333358, 0.0336186, 0.0337822", \
            "0.0331497, 0.0331256, 0.0333204, 0.0335955, 0.0337599", \
            "0.03326, 0.0332308, 0.0334317, 0.033699, 0.0338556", \
            "0.0335641, 0.0335317, 0.0337174, 0.0339729, 0.0341273" \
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
            "0.408929, 0.424989, 0.471698, 0.624903, 1.10809", \
            "0.41966, 0.435741, 0.482463, 0.63565, 1.11882", \
            "0.441199, 0.45729, 0.504035, 0.657232, 1.14041", \
            "0.453708, 0.469694, 0.51635, 0.669618, 1.15269", \
            "0.415817, 0.431891, 0.478656, 0.631947, 1.11516" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0355084, 0.0486649, 0.10198, 0.323202, 1.04224", \
            "0.0356229, 0.0487835, 0.102027, 0.323207, 1.04224", \
            "0.0356268, 0.0488647, 0.102206, 0.323277, 1.04226", \
            "0.0353353, 0.0485498, 0.101991, 0.323365, 1.04233", \
            "0.0356276, 0.0488708, 0.10215, 0.323537, 1.04239" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.248554, 0.263523, 0.304128, 0.401979, 0.659861", \
            "0.256265, 0.271232, 0.31185, 0.409713, 0.667613", \
            "0.279047, 0.294002, 0.334667, 0.432594, 0.690426", \
            "0.325724, 0.340781, 0.381569, 0.479558, 0.737451", \
            "0.349159, 0.36462, 0.406184, 0.505284, 0.763142" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0302891, 0.0405812, 0.0717859, 0.168583, 0.488887", \
            "0.0303585, 0.040649, 0.0718619, 0.168614, 0.488891", \
            "0.0303765, 0.0407205, 0.0721075, 0.168908, 0.488972", \
            "0.0307363, 0.0410545, 0.0722111, 0.168919, 0.489269", \
            "0.0322753, 0.0426546, 0.0738916, 0.169855, 0.488943" \
          );
        }
      }
      internal_power () {
        related_pin : "RESTORE";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0314403, 0.0316567, 0.0328917, 0.0327244, 0.0340782", \
            "0.0289454, 0.0294567, 0.0298285, 0.0301323, 0.0305882", \
            "0.0290601, 0.0293414, 0.0295916, 0.0298738, 0.0303046", \
            "0.0294928, 0.0295281, 0.0296023, 0.0298616, 0.0303345", \
            "0.029578, 0.0295362, 0.0295382, 0.029791, 0.0301224" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0312538, 0.0310195, 0.0310105, 0.0288659, 0.0170284", \
            "0.0321038, 0.0322918, 0.0322427, 0.0321104, 0.0319905", \
            "0.0321856, 0.0321482, 0.0323001, 0.0323885, 0.0323342", \
            "0.0320214, 0.0319747, 0.032128, 0.0322497, 0.0321631", \
            "0.0334933, 0.033417, 0.0335255, 0.0336734, 0.033591" \
          );
        }
      }
    }
  }
}
