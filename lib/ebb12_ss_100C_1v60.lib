/* Written by python3 -m ebb.characterise; do not edit. */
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
      capacitance : 0.00222779;
      rise_capacitance : 0.00222878;
      fall_capacitance : 0.0022268;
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
            "0.0275881, 0.0420244, 0.0971205, 0.296599, 0.930386", \
            "0.0390709, 0.0533134, 0.108822, 0.30878, 0.942757", \
            "0.0696318, 0.0935801, 0.154049, 0.353978, 0.988264", \
            "0.111914, 0.157249, 0.272595, 0.500774, 1.13403", \
            "0.173982, 0.245285, 0.44384, 0.854003, 1.55578" \
          );
        }
        rise_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0245734, 0.0446842, 0.125107, 0.419966, 1.35813", \
            "0.0259776, 0.0447232, 0.125123, 0.419969, 1.35813", \
            "0.0521206, 0.0682713, 0.130228, 0.420016, 1.35815", \
            "0.103285, 0.136267, 0.213774, 0.439039, 1.35823", \
            "0.193459, 0.250502, 0.399712, 0.674838, 1.40612" \
          );
        }
        cell_fall (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0200633, 0.0289923, 0.0633357, 0.188074, 0.584552", \
            "0.030572, 0.0399437, 0.0746705, 0.199658, 0.59622", \
            "0.0506635, 0.0693064, 0.116866, 0.24236, 0.639018", \
            "0.0757289, 0.109881, 0.198151, 0.378236, 0.776264", \
            "0.0955337, 0.153861, 0.306252, 0.621828, 1.16923" \
          );
        }
        fall_transition (delay_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0137562, 0.0251392, 0.0707711, 0.238157, 0.77077", \
            "0.0165551, 0.0260751, 0.0708081, 0.23817, 0.770775", \
            "0.0354736, 0.0478857, 0.082559, 0.238367, 0.770835", \
            "0.0752705, 0.0969247, 0.154067, 0.282467, 0.771025", \
            "0.160677, 0.197269, 0.291468, 0.492658, 0.893372" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00496423, 0.00508363, 0.00518619, 0.00522552, 0.0052358", \
            "0.00474725, 0.00486243, 0.00505386, 0.00517594, 0.0052173", \
            "0.00480485, 0.00480679, 0.00487998, 0.00505662, 0.00516441", \
            "0.0055908, 0.00545072, 0.00521144, 0.00506137, 0.0051096", \
            "0.0084869, 0.00808343, 0.00729043, 0.00628462, 0.00557557" \
          );
        }
        fall_power (energy_x1) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-0.000356856, -0.0002662, -0.000194025, -0.000167977, -0.000161923", \
            "-0.000625239, -0.000479225, -0.000294345, -0.000200001, -0.00017157", \
            "-0.000751195, -0.000683175, -0.000482226, -0.000284018, -0.000201586", \
            "-0.00013541, -0.000283126, -0.000415687, -0.000344375, -0.000237346", \
            "0.00267936, 0.0021634, 0.0011786, 0.000335644, 1.61666e-05" \
          );
        }
      }
    }
  }
  cell (BUF_X2) {
    area : 9.384;
    cell_leakage_power : 3.04224;
    leakage_power () {
      when : "!A";
      value : 4.04266;
    }
    leakage_power () {
      when : "A";
      value : 2.04181;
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
      capacitance : 0.00260841;
      rise_capacitance : 0.00260856;
      fall_capacitance : 0.00260825;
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
            "0.0762388, 0.093307, 0.150522, 0.350638, 0.984582", \
            "0.0870991, 0.104098, 0.161286, 0.361481, 0.995431", \
            "0.126168, 0.143327, 0.200403, 0.400889, 1.03508", \
            "0.193114, 0.214327, 0.274518, 0.475727, 1.10991", \
            "0.276827, 0.306989, 0.378422, 0.581383, 1.2166" \
          );
        }
        rise_transition (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0254878, 0.044032, 0.121975, 0.416294, 1.35447", \
            "0.0255859, 0.0441222, 0.121982, 0.416298, 1.35447", \
            "0.0276725, 0.0454617, 0.122295, 0.416344, 1.3545", \
            "0.0395482, 0.0559345, 0.127115, 0.417491, 1.35457", \
            "0.0608632, 0.0803252, 0.143095, 0.421625, 1.35645" \
          );
        }
        cell_fall (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0961383, 0.111616, 0.154594, 0.282699, 0.679552", \
            "0.107021, 0.12246, 0.16545, 0.293576, 0.690434", \
            "0.151786, 0.167066, 0.210203, 0.338532, 0.735478", \
            "0.248811, 0.267947, 0.31725, 0.44959, 0.846344", \
            "0.38186, 0.407655, 0.470984, 0.614283, 1.01344" \
          );
        }
        fall_transition (delay_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0228377, 0.0351645, 0.0784542, 0.240299, 0.771678", \
            "0.0229315, 0.0352854, 0.0785188, 0.240309, 0.771682", \
            "0.0233298, 0.0357787, 0.078936, 0.240504, 0.771739", \
            "0.035135, 0.0478247, 0.0890147, 0.244608, 0.771972", \
            "0.0565762, 0.0719701, 0.114249, 0.258408, 0.776872" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0078431, 0.00815782, 0.00864129, 0.00886132, 0.00891484", \
            "0.00760848, 0.007904, 0.00838098, 0.00862817, 0.00868363", \
            "0.00725251, 0.00741933, 0.00782802, 0.00821084, 0.00834724", \
            "0.0075996, 0.0076338, 0.00784479, 0.00825259, 0.00850977", \
            "0.010226, 0.0100893, 0.0100116, 0.0102762, 0.0105663" \
          );
        }
        fall_power (energy_x2) {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.001, 0.004, 0.016, 0.06, 0.2");
          values ( \
            "0.0140297, 0.0143873, 0.0148952, 0.0151299, 0.015192", \
            "0.0137533, 0.0140959, 0.0146045, 0.0148512, 0.0149169", \
            "0.0134576, 0.0137089, 0.0142008, 0.0145575, 0.0146819", \
            "0.0140523, 0.0140965, 0.0144325, 0.0148678, 0.0151026", \
            "0.0171607, 0.0168458, 0.0168133, 0.0171347, 0.0174275" \
          );
        }
      }
    }
  }
  cell (TIE_X1) {
    area : 9.384;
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
}
