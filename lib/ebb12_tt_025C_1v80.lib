/* Written by python3 -m ebb.characterise; do not edit. */
/* INV_X1 from build/extracted/INV_X1.spice, sha256 a8bbe00ece4b */
/* BUF_X2 from build/extracted/BUF_X2.spice, sha256 aa9c1583a6ed */
/* TIE_X1 from build/extracted/TIE_X1.spice, sha256 e6fba142e789 */
/* DFF_X1 from build/extracted/DFF_X1.spice, sha256 ad3b0348ae09 */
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
    area : 43.1664;
    cell_leakage_power : 0.249775;
    leakage_power () {
      when : "!CLK & !D & !Q";
      value : 0.398087;
    }
    leakage_power () {
      when : "!CLK & !D & Q";
      value : 0.0988497;
    }
    leakage_power () {
      when : "!CLK & D & !Q";
      value : 0.422938;
    }
    leakage_power () {
      when : "!CLK & D & Q";
      value : 0.0792269;
    }
    leakage_power () {
      when : "CLK & !D & !Q";
      value : 0.384045;
    }
    leakage_power () {
      when : "CLK & !D & Q";
      value : 0.0921071;
    }
    leakage_power () {
      when : "CLK & D & !Q";
      value : 0.429486;
    }
    leakage_power () {
      when : "CLK & D & Q";
      value : 0.0934574;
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
      capacitance : 0.00197446;
      rise_capacitance : 0.0019767;
      fall_capacitance : 0.00197222;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0175104, 0.0174239, 0.0170482, 0.0172202, 0.0198093");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.027939, 0.0276047, 0.0273104, 0.0276063, 0.0306172");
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
      capacitance : 0.00197745;
      rise_capacitance : 0.00197743;
      fall_capacitance : 0.00197747;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0133792, 0.0132718, 0.0131996, 0.0137189, 0.0165883");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.021244, 0.0210418, 0.0209851, 0.0216032, 0.024827");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000314386, 0.000130501, 0.000111559, 0.00103961, 0.00465696");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00598666, 0.00575685, 0.00587308, 0.00683968, 0.0102954");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.111719, 0.148828, 0.190234", \
            "0.0634766, 0.100586, 0.141992", \
            "0.0945313, 0.125456, 0.146159" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.084375, 0.141276, 0.534635", \
            "0.0485026, 0.106641, 0.494824", \
            "0.0174479, 0.073112, 0.45612" \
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
            "-0.0078776, -0.041276, -0.041276", \
            "-0.0596354, -0.0917969, -0.0969727" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.0171875, -0.0753255, -0.391048", \
            "0.014974, -0.0419271, -0.368001", \
            "0.0512044, -0.00693359, -0.333008" \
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
            "0.249729, 0.263139, 0.306984, 0.459747, 0.941951", \
            "0.25942, 0.272858, 0.316696, 0.469435, 0.951633", \
            "0.290918, 0.30438, 0.348226, 0.500957, 0.983157", \
            "0.335692, 0.349158, 0.393013, 0.545781, 1.02797", \
            "0.348842, 0.362348, 0.406205, 0.559022, 1.04117" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0262965, 0.0394924, 0.0968284, 0.321482, 1.04083", \
            "0.026382, 0.0395953, 0.096854, 0.321485, 1.04084", \
            "0.0263679, 0.039623, 0.0969742, 0.321567, 1.04086", \
            "0.0263958, 0.0396633, 0.0968937, 0.321881, 1.04094", \
            "0.0265609, 0.0397943, 0.0970329, 0.321667, 1.04094" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.311383, 0.324574, 0.359962, 0.450022, 0.70463", \
            "0.321006, 0.3342, 0.369594, 0.459658, 0.714251", \
            "0.352635, 0.365839, 0.401299, 0.491425, 0.745937", \
            "0.396799, 0.410008, 0.445424, 0.535621, 0.790155", \
            "0.40827, 0.421487, 0.456932, 0.547111, 0.801658" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0244886, 0.0336498, 0.0623823, 0.159218, 0.485904", \
            "0.0245434, 0.0337078, 0.0624602, 0.159243, 0.485908", \
            "0.024542, 0.0337526, 0.0625558, 0.159621, 0.485963", \
            "0.0245423, 0.0337367, 0.0625489, 0.159539, 0.486276", \
            "0.0245705, 0.0337724, 0.0625941, 0.159614, 0.486303" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0177686, 0.0178235, 0.0180344, 0.0183527, 0.0185339", \
            "0.0177701, 0.0178268, 0.0180367, 0.0183522, 0.0185333", \
            "0.017674, 0.0177218, 0.0179125, 0.018251, 0.0184367", \
            "0.0175757, 0.0176215, 0.0177913, 0.0181229, 0.0183216", \
            "0.0175668, 0.0176086, 0.0177688, 0.01809, 0.0182917" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0218774, 0.0220384, 0.0222753, 0.0225709, 0.0227928", \
            "0.021774, 0.0218154, 0.0220635, 0.0223167, 0.0224423", \
            "0.0217378, 0.0217987, 0.0220525, 0.0222898, 0.0224184", \
            "0.0219152, 0.0219748, 0.0222339, 0.0224674, 0.0225895", \
            "0.022295, 0.0223514, 0.0226025, 0.0228308, 0.0229509" \
          );
        }
      }
    }
  }
}
