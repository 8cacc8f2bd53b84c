/* Form C of RETDFF2P_X1 with recovery, removal and pulse width checks on SAVE and RESTORE, whose values are made up. */
library (retention_checks) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map (VDD, 1.8);
  voltage_map (VDDB, 1.8);
  voltage_map (VSS, 0);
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
  cell (RETDFF2P_X1) {
    area : 86.3328;
    retention_cell : "ret2p";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VDDB) {
      voltage_name : VDDB;
      pg_type : backup_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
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
      capacitance : 0.002;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (SAVE) {
      direction : input;
      capacitance : 0.002;
      related_power_pin : VDDB;
      related_ground_pin : VSS;
      retention_pin (save, "0");
      timing () {
        related_pin : "SAVE";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.18, 0.21, 0.95");
        }
      }
    }
    pin (RESTORE) {
      direction : input;
      capacitance : 0.002;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (restore, "0");
      timing () {
        related_pin : "RESTORE";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.01, 0.15, 1.5");
          values ("0.26, 0.29, 1.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        fall_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ("0.12, 0.15, 0.34", \
                  "0.14, 0.17, 0.36", \
                  "0.23, 0.26, 0.45");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_falling;
        rise_constraint (constraint) {
          index_1 ("0.01, 0.15, 1.5");
          index_2 ("0.01, 0.15, 1.5");
          values ("-0.04, 0.03, 0.22", \
                  "-0.07, -0.02, 0.19", \
                  "-0.13, -0.07, 0.12");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      power_down_function : "!VDD + VSS";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("0.3");
        }
        rise_transition (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.3");
        }
        fall_transition (scalar) {
          values ("0.1");
        }
      }
    }
  }
}
