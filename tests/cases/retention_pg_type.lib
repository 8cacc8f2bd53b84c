library (retention_pg_type) {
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
  cell (RETDFF2P_X1) {
    area : 86.3328;
    retention_cell : "ret2p";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VDDB) {
      voltage_name : VDDB;
      pg_type : nokit_power;  /* garbled on purpose */
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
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
    }
    pin (RESTORE) {
      direction : input;
      capacitance : 0.002;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      retention_pin (restore, "0");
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
