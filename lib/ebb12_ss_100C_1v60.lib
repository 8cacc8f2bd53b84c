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
      capacitance : 0.00222755;
      rise_capacitance : 0.00222956;
      fall_capacitance : 0.00222553;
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
            "0.027471, 0.0419307, 0.0972509, 0.297221, 0.931069", \
            "0.0389624, 0.0532174, 0.108881, 0.309406, 0.943202", \
            "0.0694113, 0.093363, 0.154015, 0.354716, 0.988827", \
            "0.111458, 0.156906, 0.272366, 0.501155, 1.13452", \
            "0.173371, 0.244773, 0.443525, 0.854172, 1.55588" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0244535, 0.0445945, 0.125216, 0.420699, 1.35932", \
            "0.0258386, 0.0446025, 0.125194, 0.420666, 1.36018", \
            "0.0519632, 0.0680849, 0.130296, 0.420747, 1.36011", \
            "0.102961, 0.136001, 0.213801, 0.440694, 1.35912", \
            "0.192776, 0.25045, 0.400582, 0.677577, 1.40979" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0199918, 0.0289319, 0.0633417, 0.188154, 0.585039", \
            "0.030466, 0.0398686, 0.074628, 0.199672, 0.596367", \
            "0.0504755, 0.0691347, 0.116821, 0.242428, 0.639273", \
            "0.0754731, 0.10965, 0.198228, 0.378228, 0.776378", \
            "0.094826, 0.15342, 0.305932, 0.621223, 1.16821" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0136728, 0.0250722, 0.0708516, 0.238524, 0.771872", \
            "0.0164872, 0.0260013, 0.0708448, 0.238519, 0.771897", \
            "0.0353463, 0.0477138, 0.0826059, 0.238548, 0.772325", \
            "0.0750038, 0.0967414, 0.153967, 0.28284, 0.772616", \
            "0.160322, 0.197263, 0.291733, 0.494712, 0.896582" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00493006, 0.00504847, 0.00512561, 0.00508604, 0.00512772", \
            "0.00472106, 0.00482941, 0.0049952, 0.00503047, 0.00510751", \
            "0.0047815, 0.00478702, 0.00482881, 0.00492318, 0.00505448", \
            "0.00557383, 0.0054321, 0.00519362, 0.0049149, 0.00498504", \
            "0.00848461, 0.00807626, 0.00728106, 0.00624922, 0.00542193" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-0.000373007, -0.000280989, -0.000208876, -0.00018367, -0.00017735", \
            "-0.0006402, -0.000492816, -0.00030787, -0.000216282, -0.000188472", \
            "-0.00076449, -0.000697729, -0.00049627, -0.000298679, -0.000217183", \
            "-0.00014439, -0.000295954, -0.000430891, -0.000353895, -0.000242921", \
            "0.00268512, 0.00216779, 0.00118753, 0.000352482, 2.70246e-05" \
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
      capacitance : 0.00260777;
      rise_capacitance : 0.00260807;
      fall_capacitance : 0.00260747;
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
            "0.0760835, 0.0931703, 0.150381, 0.351324, 0.985068", \
            "0.0869019, 0.103944, 0.161154, 0.361847, 0.996009", \
            "0.125945, 0.143128, 0.20021, 0.401207, 1.03539", \
            "0.19277, 0.214019, 0.274204, 0.475476, 1.11037", \
            "0.276218, 0.306484, 0.377934, 0.581135, 1.2166" \
          );
        }
        rise_transition (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0254559, 0.044056, 0.122101, 0.416938, 1.35576", \
            "0.0254631, 0.0440784, 0.122086, 0.417201, 1.35628", \
            "0.0275992, 0.0453352, 0.12227, 0.416865, 1.35651", \
            "0.039432, 0.0558096, 0.126987, 0.417962, 1.35674", \
            "0.0607136, 0.080223, 0.142868, 0.422151, 1.35817" \
          );
        }
        cell_fall (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.095918, 0.111441, 0.154435, 0.282496, 0.679561", \
            "0.106776, 0.12226, 0.165267, 0.2934, 0.690462", \
            "0.151569, 0.166882, 0.209968, 0.338351, 0.735699", \
            "0.248425, 0.267651, 0.316924, 0.449243, 0.846467", \
            "0.381303, 0.407149, 0.47046, 0.613852, 1.01289" \
          );
        }
        fall_transition (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0228339, 0.0352528, 0.0786817, 0.240647, 0.773545", \
            "0.0228414, 0.035274, 0.0786824, 0.240887, 0.773576", \
            "0.0232084, 0.0356834, 0.0788809, 0.24079, 0.773554", \
            "0.0350274, 0.0476982, 0.0889256, 0.244562, 0.773845", \
            "0.0564191, 0.0718505, 0.113977, 0.25806, 0.777397" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.00779569, 0.00809569, 0.00850216, 0.00851652, 0.00873455", \
            "0.00755894, 0.00784059, 0.00824616, 0.00830077, 0.00850101", \
            "0.00721568, 0.00737802, 0.00770304, 0.00786482, 0.00816143", \
            "0.00756658, 0.0075978, 0.00778651, 0.00789095, 0.00832168", \
            "0.0102049, 0.0100701, 0.00995914, 0.0100212, 0.0103107" \
          );
        }
        fall_power (energy_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0139724, 0.0143378, 0.0148456, 0.0150685, 0.0151319", \
            "0.0136978, 0.0140479, 0.0145604, 0.0147966, 0.0148595", \
            "0.0134123, 0.0136662, 0.0141609, 0.0145131, 0.014634", \
            "0.0140159, 0.0140597, 0.0143965, 0.0148319, 0.0150621", \
            "0.0171401, 0.0168236, 0.0167923, 0.0171186, 0.0174074" \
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
      capacitance : 0.00183893;
      rise_capacitance : 0.00184011;
      fall_capacitance : 0.00183776;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0147769, 0.0147057, 0.0144077, 0.0141915, 0.0148718");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0215478, 0.0213892, 0.0211796, 0.0210915, 0.0218527");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.237187, 0.259586, 2.5");
        }
        fall_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.524713, 0.525713, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00169896;
      rise_capacitance : 0.00171375;
      fall_capacitance : 0.00168417;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0118079, 0.0117048, 0.0116195, 0.0115769, 0.0120945");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0143827, 0.0143148, 0.0142467, 0.014252, 0.0148059");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("-0.00140634, -0.00142585, -0.00143729, -0.00143492, -0.00141891");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00143119, 0.00144571, 0.00145948, 0.00146929, 0.00147538");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.120691, 0.163938, 0.371554", \
            "0.072476, 0.116723, 0.317838", \
            "0.0170042, 0.0572511, 0.230367" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.251091, 0.298929, 0.671362", \
            "0.193571, 0.241409, 0.615217", \
            "-0.0301229, 0.0202717, 0.398079" \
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
            "-0.0488281, -0.092075, -0.247451", \
            "-0.0135516, -0.0567985, -0.205674", \
            "0.0321311, -0.00574076, -0.149526" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.0255718, -0.0710589, -0.362848", \
            "0.0132633, -0.0312239, -0.328388", \
            "0.182247, 0.129683, -0.171481" \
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
            "0.441592, 0.46105, 0.521871, 0.722807, 1.35256", \
            "0.453066, 0.472494, 0.533339, 0.734256, 1.364", \
            "0.493907, 0.513376, 0.574217, 0.775163, 1.40488", \
            "0.579645, 0.599118, 0.659934, 0.860881, 1.49066", \
            "0.694372, 0.71388, 0.774699, 0.975669, 1.60549" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0437798, 0.06151, 0.134829, 0.423726, 1.35514", \
            "0.0437894, 0.0615066, 0.134811, 0.423716, 1.35515", \
            "0.043855, 0.0615569, 0.134858, 0.423645, 1.35442", \
            "0.0438638, 0.0615483, 0.134806, 0.42357, 1.35467", \
            "0.0440098, 0.0616531, 0.134943, 0.423808, 1.35497" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.463631, 0.478909, 0.523444, 0.650984, 1.03475", \
            "0.474953, 0.490236, 0.534776, 0.662303, 1.04629", \
            "0.514831, 0.530101, 0.574648, 0.702194, 1.08615", \
            "0.600377, 0.615673, 0.660231, 0.787727, 1.17175", \
            "0.715347, 0.730661, 0.775217, 0.902732, 1.28638" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0304502, 0.042569, 0.0847578, 0.2383, 0.749878", \
            "0.0304556, 0.0425476, 0.0846831, 0.238325, 0.749693", \
            "0.0304455, 0.0425941, 0.0847636, 0.238316, 0.749233", \
            "0.0304619, 0.0425952, 0.0846333, 0.238251, 0.748852", \
            "0.0305291, 0.0426134, 0.084807, 0.238226, 0.748843" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0214169, 0.0216851, 0.0219506, 0.0220642, 0.0220816", \
            "0.0214319, 0.0216851, 0.0219467, 0.0220583, 0.0220786", \
            "0.0213943, 0.0216189, 0.0218618, 0.0219768, 0.0219963", \
            "0.0214393, 0.0215564, 0.0217426, 0.0218586, 0.0218833", \
            "0.0214114, 0.0214678, 0.021626, 0.0217766, 0.0217714" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0200739, 0.0202529, 0.0205981, 0.0209771, 0.0212318", \
            "0.0200761, 0.020252, 0.0205989, 0.0209769, 0.0212322", \
            "0.0200791, 0.0202483, 0.0205915, 0.0209721, 0.0212299", \
            "0.020223, 0.0203733, 0.0207137, 0.0210929, 0.021351", \
            "0.0205131, 0.0206554, 0.0209797, 0.021344, 0.0215985" \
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
      capacitance : 0.00192562;
      rise_capacitance : 0.0019269;
      fall_capacitance : 0.00192434;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.01551, 0.0154294, 0.0150808, 0.0147991, 0.0154118");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.021899, 0.0217154, 0.0214648, 0.0213127, 0.0221357");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.345401, 0.357207, 2.5");
        }
        fall_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.505303, 0.507367, 2.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00159704;
      rise_capacitance : 0.00161226;
      fall_capacitance : 0.00158183;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        when : "!CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0116573, 0.0115117, 0.0114301, 0.0114057, 0.0119398");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0135088, 0.013434, 0.0133581, 0.0133426, 0.0138855");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("-0.00148816, -0.00150779, -0.00152015, -0.00151895, -0.00150723");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.00151248, 0.00152852, 0.00154367, 0.00155402, 0.00155923");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.100119, 0.142647, 0.340694", \
            "0.0566886, 0.100216, 0.288062", \
            "0.00784064, 0.045257, 0.200854" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "0.231043, 0.278834, 0.652188", \
            "0.174821, 0.222613, 0.597341", \
            "-0.0432169, 0.00857471, 0.387303" \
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
            "-0.046875, -0.0894028, -0.238504", \
            "-0.0129384, -0.0553507, -0.196876", \
            "0.0224843, -0.0138166, -0.148564" \
          );
        }
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.0253626, -0.0713181, -0.372257", \
            "0.0149204, -0.0300351, -0.334974", \
            "0.191327, 0.138371, -0.174568" \
          );
        }
      }
    }
    pin (SAVE) {
      direction : input;
      capacitance : 0.00162384;
      rise_capacitance : 0.00163455;
      fall_capacitance : 0.00161313;
      max_transition : 1.5;
      related_power_pin : VDDB;
      related_ground_pin : VSS;
      retention_pin (save, "0");
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("-0.000923042, -0.000926545, -0.000940948, -0.000971562, -0.0010177");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000962393, 0.000963158, 0.000965284, 0.000970975, 0.00097455");
        }
      }
      timing () {
        related_pin : "SAVE";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.526705, 0.644468, 2.5");
        }
      }
    }
    pin (RESTORE) {
      direction : input;
      capacitance : 0.00424759;
      rise_capacitance : 0.00427317;
      fall_capacitance : 0.00422201;
      max_transition : 1.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (restore, "0");
      internal_power () {
        rise_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.000474582, 0.000301378, 3.81714e-05, 8.77956e-06, 0.000863068");
        }
        fall_power (energy_input) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          values ("0.0103539, 0.0100505, 0.00979874, 0.00979676, 0.0105249");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ( \
            "-0.171174, -0.195709, -0.129632", \
            "-0.231865, -0.257561, -0.224098", \
            "-0.448525, -0.472847, -0.545149" \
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
            "0.333519, 0.310582, -0.162288", \
            "0.391016, 0.368079, -0.104791", \
            "0.788475, 0.767123, 0.344049" \
          );
        }
      }
      timing () {
        related_pin : "RESTORE";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.533652, 0.535611, 2.5");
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
            "0.565859, 0.58761, 0.651251, 0.852561, 1.48321", \
            "0.57715, 0.598654, 0.662269, 0.86358, 1.49413", \
            "0.618613, 0.64012, 0.703762, 0.90506, 1.53564", \
            "0.704019, 0.725579, 0.789233, 0.990529, 1.62101", \
            "0.818039, 0.839712, 0.903332, 1.10467, 1.73531" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0508021, 0.0683114, 0.138027, 0.422143, 1.35369", \
            "0.0504542, 0.0680706, 0.137892, 0.422129, 1.3537", \
            "0.050466, 0.0680305, 0.137939, 0.422037, 1.35364", \
            "0.0505232, 0.0680585, 0.137921, 0.422138, 1.35374", \
            "0.0506535, 0.0681881, 0.137938, 0.422016, 1.3537" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.537597, 0.554726, 0.603235, 0.733586, 1.11751", \
            "0.548932, 0.566052, 0.614556, 0.744901, 1.12895", \
            "0.588377, 0.605537, 0.654021, 0.784351, 1.1683", \
            "0.672191, 0.689321, 0.737809, 0.868097, 1.252", \
            "0.784664, 0.801776, 0.850289, 0.980505, 1.36414" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0349378, 0.0478108, 0.0895311, 0.239376, 0.747014", \
            "0.034937, 0.0478122, 0.089533, 0.239559, 0.74769", \
            "0.0349131, 0.0477955, 0.0895322, 0.239567, 0.747503", \
            "0.0349406, 0.0478076, 0.0895108, 0.239381, 0.747405", \
            "0.0349437, 0.0478259, 0.0895453, 0.239553, 0.747181" \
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
            "0.0217044, 0.0225918, 0.0234844, 0.023693, 0.0239201", \
            "0.0217423, 0.0225933, 0.0234551, 0.023664, 0.0238959", \
            "0.0218534, 0.0226432, 0.0234307, 0.0236374, 0.0238688", \
            "0.0225146, 0.0229493, 0.0233994, 0.0235908, 0.023824", \
            "0.0232331, 0.0232842, 0.0234147, 0.023578, 0.023813" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0284701, 0.0287289, 0.0290567, 0.029326, 0.0294679", \
            "0.0284837, 0.0287331, 0.0290555, 0.0293269, 0.0294689", \
            "0.0285231, 0.0287377, 0.0290491, 0.0293211, 0.0294636", \
            "0.0287212, 0.0288501, 0.0291345, 0.0294077, 0.0295487", \
            "0.0290009, 0.0291008, 0.0293642, 0.0296223, 0.0297644" \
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
            "0.56948, 0.591482, 0.65545, 0.856541, 1.4874", \
            "0.580094, 0.602077, 0.666078, 0.867129, 1.49821", \
            "0.621617, 0.6436, 0.707585, 0.908635, 1.53968", \
            "0.707094, 0.72909, 0.793076, 0.994112, 1.62517", \
            "0.821292, 0.843264, 0.907285, 1.1083, 1.73936" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0502088, 0.0677699, 0.137629, 0.421588, 1.35337", \
            "0.0501461, 0.0677537, 0.137584, 0.421565, 1.35306", \
            "0.0502041, 0.0677186, 0.137558, 0.421543, 1.35374", \
            "0.0501912, 0.0677729, 0.137604, 0.421579, 1.35278", \
            "0.0502379, 0.0678036, 0.137664, 0.421633, 1.35285" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.535961, 0.553282, 0.601416, 0.731312, 1.11461", \
            "0.547267, 0.564594, 0.612724, 0.742639, 1.12593", \
            "0.586768, 0.604101, 0.652233, 0.782127, 1.16541", \
            "0.670574, 0.687892, 0.736029, 0.865907, 1.2492", \
            "0.783023, 0.800297, 0.848499, 0.978386, 1.36158" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0345297, 0.0473243, 0.089071, 0.239279, 0.745665", \
            "0.0345398, 0.0473261, 0.0890741, 0.239369, 0.745567", \
            "0.0345358, 0.0473276, 0.0890379, 0.239373, 0.745685", \
            "0.0345447, 0.0473394, 0.0890888, 0.239307, 0.745684", \
            "0.0345575, 0.0473662, 0.0891011, 0.23943, 0.745667" \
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
            "-0.00602761, 0.0124795, 0.0660162, 0.0673124, 0.0674226", \
            "-0.00765873, 0.0119357, 0.0663166, 0.0676027, 0.0677038", \
            "-0.0101316, 0.0130215, 0.066503, 0.0675804, 0.0676825", \
            "0.00450035, 0.0301848, 0.0669351, 0.0675366, 0.0676421", \
            "0.066295, 0.0667791, 0.0672033, 0.067541, 0.0676411" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00141984, 0.0192142, 0.0669412, 0.0701326, 0.0702651", \
            "0.000768793, 0.0193517, 0.0671254, 0.0701344, 0.0702676", \
            "-7.26299e-05, 0.0209137, 0.067758, 0.0701267, 0.0702608", \
            "0.0119265, 0.026653, 0.0692991, 0.0702143, 0.0703462", \
            "0.0677531, 0.0691821, 0.0700964, 0.070426, 0.0705544" \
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
            "0.701461, 0.72526, 0.791404, 0.993329, 1.62448", \
            "0.710651, 0.734562, 0.800984, 1.0035, 1.63547", \
            "0.752164, 0.776089, 0.842501, 1.04504, 1.67697", \
            "0.818303, 0.842193, 0.908618, 1.11113, 1.74312", \
            "0.900838, 0.924645, 0.990969, 1.19339, 1.82555" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0555186, 0.0731067, 0.14083, 0.422606, 1.35307", \
            "0.0554932, 0.0730959, 0.140808, 0.422404, 1.35302", \
            "0.0555088, 0.0731039, 0.140759, 0.422584, 1.35302", \
            "0.0555197, 0.0731174, 0.140786, 0.422586, 1.35306", \
            "0.0553364, 0.0729388, 0.140713, 0.42274, 1.35392" \
          );
        }
      }
      internal_power () {
        related_pin : "RESTORE";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0184499, 0.0207072, 0.0241704, 0.0248024, 0.0250628", \
            "0.0185456, 0.02079, 0.0241938, 0.0248075, 0.0250603", \
            "0.0188605, 0.0210786, 0.0243496, 0.0249219, 0.0251715", \
            "0.0210506, 0.0225946, 0.0246145, 0.0249793, 0.0252234", \
            "0.0244999, 0.0246716, 0.0249294, 0.0250396, 0.0252861" \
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
            "0.340571, 0.357571, 0.405329, 0.534503, 0.91726", \
            "0.34805, 0.365096, 0.41304, 0.542554, 0.925682", \
            "0.380999, 0.398056, 0.445978, 0.575481, 0.958667", \
            "0.473305, 0.490462, 0.538533, 0.668289, 1.05163", \
            "0.640167, 0.658023, 0.707464, 0.838655, 1.22193" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0342327, 0.0467422, 0.0887064, 0.239263, 0.746949", \
            "0.0340585, 0.046565, 0.0886602, 0.2391, 0.747019", \
            "0.0340692, 0.0465804, 0.0886659, 0.239156, 0.747126", \
            "0.0345054, 0.0469756, 0.0889751, 0.2393, 0.747298", \
            "0.0369716, 0.0495429, 0.0912808, 0.24029, 0.74688" \
          );
        }
      }
      internal_power () {
        related_pin : "RESTORE";
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0276497, 0.0277624, 0.0279998, 0.0281036, 0.0280705", \
            "0.0274888, 0.0276022, 0.0278422, 0.0279422, 0.0278993", \
            "0.0274694, 0.0275741, 0.0278109, 0.0279081, 0.0278617", \
            "0.0273141, 0.0274063, 0.0276429, 0.0277645, 0.0277083", \
            "0.0276096, 0.0276823, 0.0279008, 0.0280741, 0.0280245" \
          );
        }
      }
    }
  }
}
