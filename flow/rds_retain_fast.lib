/* signoff sim signoff/rds_retain.toml retain --corner slow,fast at 1701c44-dirty, fast (ff, 1.32 V, 105 C), written by scripts/retain_liberty.py */
/* Setup is data_q_ns and hold close_ns. Slews are 0.75 of the bench's 10 to 90% figures. */
library (rds_retain_fast) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 105;
  nom_voltage : 1.32;
  default_max_fanout : 8;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (rds_retain_fast) {
    process : 1;
    temperature : 105;
    voltage : 1.32;
  }
  default_operating_conditions : rds_retain_fast;
  cell (rds_retain_bit) {
    dont_touch : true;
    dont_use : true;
    pin (d) {
      direction : input;
      capacitance : 0.044385;
      timing () {
        related_pin : "gate_n";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("1.2430");
        }
        fall_constraint (scalar) {
          values ("1.2430");
        }
      }
      timing () {
        related_pin : "gate_n";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.6159");
        }
        fall_constraint (scalar) {
          values ("0.6159");
        }
      }
    }
    pin (gate_n) {
      direction : input;
      clock : true;
      capacitance : 0.017333;
      timing () {
        related_pin : "gate_n";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("2.6205");
        }
      }
    }
    pin (reset_n) {
      direction : input;
      capacitance : 0.006262;
    }
    pin (q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "d";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (scalar) {
          values ("1.2430");
        }
        cell_fall (scalar) {
          values ("1.2430");
        }
        rise_transition (scalar) {
          values ("0.2609");
        }
        fall_transition (scalar) {
          values ("0.1905");
        }
      }
      timing () {
        related_pin : "gate_n";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (scalar) {
          values ("1.9000");
        }
        cell_fall (scalar) {
          values ("1.9000");
        }
        rise_transition (scalar) {
          values ("0.2609");
        }
        fall_transition (scalar) {
          values ("0.1905");
        }
      }
      timing () {
        related_pin : "reset_n";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) {
          values ("1.3030");
        }
        fall_transition (scalar) {
          values ("0.1905");
        }
      }
    }
    latch (IQ, IQN) {
      enable : "!gate_n";
      data_in : "d";
      clear : "!reset_n";
    }
  }
}
