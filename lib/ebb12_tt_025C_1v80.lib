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
      capacitance : 0.00226077;
      rise_capacitance : 0.00226143;
      fall_capacitance : 0.00226012;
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
            "0.0205569, 0.0317281, 0.0740685, 0.226126, 0.70832", \
            "0.0322246, 0.0429359, 0.0851691, 0.237623, 0.720232", \
            "0.057971, 0.0782537, 0.129814, 0.281406, 0.763996", \
            "0.109186, 0.141767, 0.233488, 0.426093, 0.905534", \
            "0.226108, 0.273507, 0.411395, 0.735773, 1.32007" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0179192, 0.0333866, 0.0952012, 0.321775, 1.04243", \
            "0.0215587, 0.0343941, 0.0952061, 0.321771, 1.04231", \
            "0.0432709, 0.0591059, 0.105729, 0.321775, 1.04241", \
            "0.0798818, 0.108422, 0.182971, 0.358027, 1.04222", \
            "0.160032, 0.198884, 0.318827, 0.582683, 1.13779" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0132814, 0.0190128, 0.0409664, 0.120579, 0.373558", \
            "0.0198322, 0.0279221, 0.0506553, 0.130401, 0.383448", \
            "0.0234728, 0.0391078, 0.0796673, 0.166878, 0.419771", \
            "0.00835345, 0.0354296, 0.107066, 0.258654, 0.536792", \
            "-0.0683895, -0.0248193, 0.092686, 0.346913, 0.807957" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00827259, 0.0154206, 0.0441051, 0.149239, 0.483617", \
            "0.0138653, 0.0194515, 0.044447, 0.149181, 0.483448", \
            "0.0297188, 0.0402216, 0.0675391, 0.15307, 0.483572", \
            "0.065042, 0.0826552, 0.129727, 0.231423, 0.49891", \
            "0.145739, 0.174029, 0.249853, 0.415717, 0.724796" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00595893, 0.00615998, 0.00635254, 0.00632882, 0.00628063", \
            "0.00580263, 0.00588061, 0.00609516, 0.00621097, 0.00623655", \
            "0.00634271, 0.00624322, 0.00609345, 0.00605193, 0.00613721", \
            "0.00895813, 0.00856529, 0.0078305, 0.0068425, 0.0062947", \
            "0.0175854, 0.0166539, 0.0147443, 0.0119852, 0.00894711" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-0.000672923, -0.000542783, -0.00043042, -0.000387825, -0.000375368", \
            "-0.000975873, -0.000811849, -0.000571409, -0.000436029, -0.000391916", \
            "-0.000810943, -0.000856175, -0.000735308, -0.000527393, -0.000425001", \
            "0.00155635, 0.000970309, 8.16776e-05, -0.000298779, -0.000348151", \
            "0.010108, 0.00885761, 0.00594292, 0.00251883, 0.000878858" \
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
      capacitance : 0.00264023;
      rise_capacitance : 0.00264115;
      fall_capacitance : 0.00263932;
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
            "0.0504949, 0.0627509, 0.105934, 0.2586, 0.740779", \
            "0.0598948, 0.0720516, 0.115097, 0.267658, 0.750099", \
            "0.0840604, 0.0969218, 0.140041, 0.292799, 0.77542", \
            "0.101947, 0.118407, 0.163583, 0.316166, 0.798765", \
            "0.076161, 0.0986886, 0.154544, 0.310376, 0.794348" \
          );
        }
        rise_transition (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0175873, 0.0318065, 0.0923196, 0.318674, 1.03899", \
            "0.0176122, 0.0318599, 0.0923574, 0.318758, 1.0391", \
            "0.0213546, 0.0343996, 0.0929571, 0.318714, 1.03883", \
            "0.0309095, 0.043761, 0.0967424, 0.319961, 1.04027", \
            "0.0458037, 0.0635632, 0.113142, 0.325515, 1.04189" \
          );
        }
        cell_fall (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0659338, 0.0767214, 0.105616, 0.188286, 0.441545", \
            "0.0765789, 0.0872933, 0.116178, 0.198878, 0.452216", \
            "0.118822, 0.130058, 0.159523, 0.242485, 0.495895", \
            "0.199861, 0.214656, 0.251256, 0.339044, 0.59293", \
            "0.349799, 0.368496, 0.41594, 0.51573, 0.771055" \
          );
        }
        fall_transition (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0156315, 0.0237899, 0.0511364, 0.151625, 0.485052", \
            "0.0156539, 0.0238215, 0.0511446, 0.151633, 0.485107", \
            "0.0179949, 0.025845, 0.0520489, 0.151816, 0.485085", \
            "0.0284285, 0.0377522, 0.0636748, 0.157181, 0.486012", \
            "0.0435222, 0.054829, 0.0852321, 0.170833, 0.489494" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.00942663, 0.00978029, 0.0103916, 0.010478, 0.0105703", \
            "0.00910457, 0.00940068, 0.00995018, 0.0101345, 0.0102468", \
            "0.00899573, 0.00908757, 0.00938784, 0.0096643, 0.00994789", \
            "0.010883, 0.0107565, 0.0107279, 0.0107713, 0.0111772", \
            "0.0195268, 0.0190724, 0.0184825, 0.0180779, 0.0183636" \
          );
        }
        fall_power (energy_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.017587, 0.017976, 0.0185737, 0.0188336, 0.0189047", \
            "0.0171719, 0.0175141, 0.0180951, 0.0183911, 0.018482", \
            "0.0172617, 0.0174187, 0.0179297, 0.01838, 0.018556", \
            "0.020093, 0.0197263, 0.0198649, 0.0202956, 0.0205671", \
            "0.0295288, 0.0284627, 0.0277099, 0.0278471, 0.028121" \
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
    cell_leakage_power : 0.553155;
    leakage_power () {
      when : "!CLK & !D & !Q";
      value : 0.719656;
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
      capacitance : 0.00187643;
      rise_capacitance : 0.00187713;
      fall_capacitance : 0.00187572;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0184239, 0.0182807, 0.0178985, 0.0182026, 0.0212374");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0273744, 0.0270874, 0.0269034, 0.0274712, 0.0307098");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.148531, 0.25, 2.5");
        }
        fall_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.330752, 0.348585, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00173656;
      rise_capacitance : 0.00175152;
      fall_capacitance : 0.0017216;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0146744, 0.0145368, 0.0144305, 0.0147784, 0.0171099");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0182362, 0.0181061, 0.0179866, 0.0183034, 0.020786");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("-0.0018311, -0.00185728, -0.00186633, -0.00186683, -0.00185849");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00183693, 0.00186634, 0.00188022, 0.00188909, 0.00189449");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.0696956, 0.0997463, 0.122431", \
            "0.0402109, 0.0702616, 0.0836592", \
            "0.130122, 0.152016, 0.148666" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.159021, 0.20288, 0.556545", \
            "0.117955, 0.161813, 0.516853", \
            "0.0906211, 0.136933, 0.495973" \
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
            "-0.0273438, -0.0548673, -0.0362702", \
            "-0.00932782, -0.0348513, -0.0109672", \
            "-0.0969188, -0.118285, -0.097654" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.03125, -0.0741088, -0.371954", \
            "-0.00227967, -0.0451384, -0.346585", \
            "0.00358586, -0.0397159, -0.32531" \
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
            "0.283118, 0.296561, 0.340786, 0.49316, 0.972325", \
            "0.292723, 0.306159, 0.350377, 0.502786, 0.982002", \
            "0.32129, 0.334739, 0.378965, 0.531352, 1.01062", \
            "0.35305, 0.366501, 0.410735, 0.563071, 1.04208", \
            "0.341196, 0.354666, 0.398914, 0.551323, 1.03059" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0296572, 0.042908, 0.100092, 0.323472, 1.0395", \
            "0.029622, 0.0428947, 0.0999225, 0.323782, 1.0399", \
            "0.0296824, 0.0429221, 0.0999314, 0.323468, 1.03991", \
            "0.0297046, 0.0429371, 0.100111, 0.322918, 1.03894", \
            "0.0297981, 0.043035, 0.100152, 0.323794, 1.03913" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.292849, 0.303438, 0.333417, 0.416382, 0.662225", \
            "0.302251, 0.312822, 0.342819, 0.425786, 0.67166", \
            "0.330294, 0.340864, 0.370852, 0.453818, 0.69976", \
            "0.36181, 0.37239, 0.402364, 0.485334, 0.731381", \
            "0.349512, 0.360112, 0.390097, 0.47305, 0.719096" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0203938, 0.028365, 0.0551155, 0.150739, 0.471671", \
            "0.0203862, 0.0283719, 0.0551277, 0.150865, 0.471588", \
            "0.0203998, 0.0283855, 0.0551382, 0.150755, 0.47133", \
            "0.020418, 0.0283918, 0.0551156, 0.150696, 0.471434", \
            "0.020439, 0.0284081, 0.0551659, 0.150808, 0.47113" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0271039, 0.0271553, 0.0273183, 0.0274616, 0.0274271", \
            "0.0270778, 0.0271274, 0.0272891, 0.0274266, 0.0273984", \
            "0.0269185, 0.0269655, 0.0271264, 0.0272707, 0.0272378", \
            "0.0267774, 0.0268181, 0.0269704, 0.0271239, 0.0270926", \
            "0.0266923, 0.0267296, 0.0268827, 0.0270399, 0.0269212" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0250337, 0.0251919, 0.025574, 0.0260007, 0.026255", \
            "0.0250276, 0.0251843, 0.0255664, 0.0259931, 0.0262459", \
            "0.0250471, 0.0252036, 0.025585, 0.0260099, 0.0262654", \
            "0.025235, 0.0253883, 0.0257658, 0.0261889, 0.0264437", \
            "0.0256309, 0.0257837, 0.0261514, 0.0265572, 0.0268132" \
          );
        }
      }
    }
  }
  cell (RETDFF2P_X1) {
    area : 84.456;
    cell_leakage_power : 0.559956;
    leakage_power () {
      when : "!CLK & !D & !SAVE & !RESTORE & !Q";
      value : 0.722749;
    }
    leakage_power () {
      when : "!CLK & !D & !SAVE & !RESTORE & Q";
      value : 0.725742;
    }
    leakage_power () {
      when : "!CLK & D & !SAVE & !RESTORE & !Q";
      value : 0.431086;
    }
    leakage_power () {
      when : "!CLK & D & !SAVE & !RESTORE & Q";
      value : 0.38979;
    }
    leakage_power () {
      when : "CLK & !D & !SAVE & !RESTORE & !Q";
      value : 0.707222;
    }
    leakage_power () {
      when : "CLK & !D & !SAVE & !RESTORE & Q";
      value : 0.406172;
    }
    leakage_power () {
      when : "CLK & D & !SAVE & !RESTORE & !Q";
      value : 0.708704;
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
      capacitance : 0.00196363;
      rise_capacitance : 0.00196469;
      fall_capacitance : 0.00196257;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0192376, 0.0190695, 0.0186126, 0.0188605, 0.0218766");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0279412, 0.0276094, 0.0273841, 0.0279039, 0.0311531");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.219998, 0.25, 2.5");
        }
        fall_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.317911, 0.339789, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00163503;
      rise_capacitance : 0.00165037;
      fall_capacitance : 0.00161969;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0144706, 0.0143129, 0.0142205, 0.0145892, 0.0169477");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0170433, 0.0169102, 0.0167906, 0.0171067, 0.0195631");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("-0.00193413, -0.00196265, -0.00197228, -0.00197326, -0.0019669");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00194956, 0.00197411, 0.00198788, 0.00199813, 0.00200293");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.046875, 0.0758407, 0.0866597", \
            "0.025975, 0.0527357, 0.0489599", \
            "0.119629, 0.139802, 0.120989" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.146448, 0.190386, 0.54405", \
            "0.10689, 0.150828, 0.505868", \
            "0.0813687, 0.129307, 0.484346" \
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
            "-0.0263438, -0.053398, -0.027508", \
            "-0.00926665, -0.0331159, -0.00325609", \
            "-0.105368, -0.124147, -0.0952498" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.0331211, -0.076059, -0.383939", \
            "-0.00312783, -0.0460658, -0.357131", \
            "0.0084458, -0.0344921, -0.331058" \
          );
        }
      }
    }
    pin (SAVE) {
      direction : input;
      capacitance : 0.00162046;
      rise_capacitance : 0.0016095;
      fall_capacitance : 0.00163141;
      max_transition : 1.5;
      related_power_pin : VDDB;
      related_ground_pin : VSS;
      retention_pin (save, "0");
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("-0.00122353, -0.00122406, -0.00123258, -0.00125012, -0.00127934");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00123561, 0.00123707, 0.00124112, 0.00124664, 0.00124819");
        }
      }
      timing () {
        related_pin : "SAVE";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.248771, 0.355696, 2.5");
        }
      }
    }
    pin (RESTORE) {
      direction : input;
      capacitance : 0.00429692;
      rise_capacitance : 0.00430898;
      fall_capacitance : 0.00428486;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (restore, "0");
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000414963, 0.000180775, -4.06216e-05, 0.000528401, 0.00369163");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0127571, 0.0123106, 0.0122061, 0.0129518, 0.0159777");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.116434, -0.12308, -0.00605392", \
            "-0.16315, -0.168796, -0.0557697", \
            "-0.16315, -0.168796, -0.0485642" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.183357, 0.165041, 0.0475725", \
            "0.239411, 0.222095, 0.104626", \
            "0.582245, 0.534327, 0.496863" \
          );
        }
      }
      timing () {
        related_pin : "RESTORE";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.332678, 0.315698, 2.5");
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
            "0.362663, 0.377625, 0.423237, 0.575443, 1.05495", \
            "0.37197, 0.386834, 0.432438, 0.58465, 1.06421", \
            "0.400502, 0.415389, 0.461004, 0.613214, 1.09279", \
            "0.431308, 0.446234, 0.491836, 0.64404, 1.12367", \
            "0.418581, 0.433505, 0.479132, 0.631359, 1.11103" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0341617, 0.0472926, 0.101524, 0.322263, 1.03777", \
            "0.0338944, 0.047035, 0.101402, 0.322232, 1.03777", \
            "0.0339141, 0.0470344, 0.101381, 0.32227, 1.03741", \
            "0.0338905, 0.0470448, 0.101419, 0.322267, 1.03771", \
            "0.0340193, 0.0471688, 0.101457, 0.322277, 1.03687" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.339218, 0.351235, 0.384119, 0.469436, 0.715514", \
            "0.34853, 0.360555, 0.393422, 0.478729, 0.724822", \
            "0.37572, 0.38774, 0.420609, 0.505915, 0.752024", \
            "0.405516, 0.417544, 0.450406, 0.535684, 0.781792", \
            "0.391201, 0.403248, 0.436093, 0.521359, 0.76738" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.023559, 0.0321695, 0.0588692, 0.152358, 0.470631", \
            "0.0235635, 0.0321716, 0.058872, 0.152413, 0.470619", \
            "0.0235631, 0.0321674, 0.0588676, 0.152427, 0.47062", \
            "0.0235494, 0.0321665, 0.0588727, 0.152381, 0.470543", \
            "0.023567, 0.0321823, 0.0588771, 0.152443, 0.470564" \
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
            "0.0292225, 0.0293828, 0.0295379, 0.0297126, 0.029841", \
            "0.0291671, 0.029311, 0.0294638, 0.0296424, 0.0297731", \
            "0.0290914, 0.0291985, 0.0293311, 0.0295115, 0.0296404", \
            "0.0290766, 0.029092, 0.029172, 0.0293486, 0.02948", \
            "0.0290456, 0.0290366, 0.0290953, 0.0292853, 0.0293604" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0362554, 0.0363377, 0.03662, 0.0368796, 0.0370099", \
            "0.0362358, 0.0363192, 0.0366004, 0.0368599, 0.0369894", \
            "0.0362247, 0.0363082, 0.0365903, 0.0368488, 0.036978", \
            "0.036344, 0.0364293, 0.0367086, 0.036963, 0.037092", \
            "0.0366762, 0.0367563, 0.0370255, 0.0372723, 0.0373955" \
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
            "0.365121, 0.380253, 0.426025, 0.578045, 1.05801", \
            "0.374187, 0.389297, 0.435075, 0.587075, 1.06713", \
            "0.402749, 0.417862, 0.463623, 0.615642, 1.0957", \
            "0.433587, 0.448725, 0.494506, 0.646498, 1.12654", \
            "0.420912, 0.436039, 0.481816, 0.633815, 1.11385" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0340005, 0.0471169, 0.10131, 0.321945, 1.03787", \
            "0.0339675, 0.047084, 0.101333, 0.321892, 1.03758", \
            "0.0339786, 0.0470854, 0.101316, 0.32189, 1.03774", \
            "0.0339348, 0.0470882, 0.101248, 0.321894, 1.03777", \
            "0.0340306, 0.0471541, 0.10135, 0.321902, 1.03781" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.337855, 0.349945, 0.382642, 0.467782, 0.713453", \
            "0.347169, 0.359257, 0.391957, 0.477091, 0.722767", \
            "0.374419, 0.3865, 0.419194, 0.504327, 0.749997", \
            "0.404228, 0.416324, 0.449025, 0.534153, 0.779822", \
            "0.389956, 0.402047, 0.434758, 0.51989, 0.76555" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0233865, 0.0319348, 0.0586449, 0.152412, 0.469771", \
            "0.0233863, 0.0319453, 0.0586507, 0.152331, 0.469705", \
            "0.0233868, 0.0319488, 0.0586468, 0.152353, 0.469793", \
            "0.0233936, 0.0319333, 0.0586446, 0.152345, 0.469723", \
            "0.0234122, 0.031959, 0.0586617, 0.152413, 0.469797" \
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
            "0.0763311, 0.077445, 0.077986, 0.0782796, 0.0783373", \
            "0.0765251, 0.077581, 0.0781516, 0.0784201, 0.0784754", \
            "0.0768858, 0.0775617, 0.0780247, 0.0782925, 0.078351", \
            "0.0775211, 0.0776619, 0.0778788, 0.0781411, 0.0782002", \
            "0.0777075, 0.0777035, 0.0778238, 0.0780876, 0.0780948" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0781666, 0.0812454, 0.0821425, 0.0824193, 0.0825363", \
            "0.0785677, 0.081298, 0.082125, 0.0823982, 0.0825167", \
            "0.0799428, 0.0815127, 0.082113, 0.0823872, 0.0825043", \
            "0.0816907, 0.0818885, 0.0822312, 0.0824992, 0.0826176", \
            "0.0821698, 0.0822635, 0.082564, 0.0828052, 0.0829138" \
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
            "0.444684, 0.460935, 0.507815, 0.660057, 1.1401", \
            "0.452616, 0.468896, 0.515908, 0.668388, 1.14882", \
            "0.474511, 0.490782, 0.537797, 0.690373, 1.17074", \
            "0.486837, 0.503047, 0.54999, 0.702459, 1.18291", \
            "0.449833, 0.466104, 0.513081, 0.665639, 1.14607" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0371852, 0.0504577, 0.103103, 0.32253, 1.0375", \
            "0.0371666, 0.0504582, 0.103052, 0.322531, 1.03769", \
            "0.0371679, 0.0504527, 0.103035, 0.322545, 1.0377", \
            "0.0369613, 0.0502357, 0.102986, 0.322521, 1.03771", \
            "0.0371324, 0.0503989, 0.103087, 0.322565, 1.03702" \
          );
        }
      }
      internal_power () {
        related_pin : "RESTORE";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.029515, 0.0303775, 0.0312021, 0.0313485, 0.031505", \
            "0.0295587, 0.030388, 0.031168, 0.0313142, 0.0314649", \
            "0.0298711, 0.0305384, 0.0311592, 0.0312924, 0.0314414", \
            "0.0307671, 0.0309688, 0.0311587, 0.0312677, 0.0314043", \
            "0.0312058, 0.0311594, 0.0311441, 0.0312641, 0.031348" \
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
            "0.20564, 0.217437, 0.249754, 0.3343, 0.579775", \
            "0.211666, 0.223442, 0.25579, 0.340472, 0.586139", \
            "0.234913, 0.246683, 0.279025, 0.363719, 0.609363", \
            "0.282741, 0.294752, 0.327566, 0.412595, 0.658238", \
            "0.306206, 0.318989, 0.353354, 0.439879, 0.685801" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.023012, 0.0313458, 0.058316, 0.15231, 0.470452", \
            "0.0228887, 0.03122, 0.0582767, 0.152202, 0.470448", \
            "0.0229241, 0.0312701, 0.0583265, 0.152279, 0.470475", \
            "0.0237366, 0.0320761, 0.0589399, 0.152424, 0.470571", \
            "0.0263695, 0.0348547, 0.0614091, 0.153802, 0.470456" \
          );
        }
      }
      internal_power () {
        related_pin : "RESTORE";
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0350659, 0.0351545, 0.0353972, 0.0354355, 0.0353636", \
            "0.0348668, 0.0349601, 0.0352009, 0.0352339, 0.0351565", \
            "0.0346779, 0.0347672, 0.0350082, 0.0350461, 0.0349626", \
            "0.0346379, 0.0347126, 0.0349469, 0.035031, 0.0349255", \
            "0.0364399, 0.0364639, 0.0366586, 0.0368072, 0.0366947" \
          );
        }
      }
    }
  }
}
