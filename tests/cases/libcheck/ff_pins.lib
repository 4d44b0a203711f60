/* siloop tests: a hand-written D flip-flop with the pin entries of issue 20 (the clock pin's
   internal power per (D, Q) state, the data pin's per clock level, the clock's minimum pulse
   widths), read by tests/test_libcheck_units.py. Numbers are made up. */
library (ff_pins) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (case_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : case_typ;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5, 2.5");
    index_2 ("0.001, 0.3");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 2.5");
    index_2 ("0.02, 2.5");
  }
  power_lut_template (passive_energy_template) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.5, 2.5");
  }
  lu_table_template (mpw_constraint_template) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 2.5");
  }
  cell (ff1) {
    area : 10;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.001, 0.3");
          values ("0.1, 1.0", "0.2, 1.1", "0.4, 1.4");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0024;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 2.5");
          index_2 ("0.02, 2.5");
          values ("0.1, 0.05", "0.5, 0.4");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02, 2.5");
          index_2 ("0.02, 2.5");
          values ("0.12, 0.06", "0.45, 0.35");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_energy_template) {
          index_1 ("0.02, 0.5, 2.5");
          values ( \
            "0.015, 0.018, 0.021" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.02, 0.5, 2.5");
          values ("0.018, 0.02, 0.025");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_energy_template) {
          index_1 ("0.02, 0.5, 2.5");
          values ("0.0001, 0.00005, 0");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.02, 0.5, 2.5");
          values ("0.0005, 0.0005, 0.0005");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.0105;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template) {
          index_1 ("0.02, 2.5");
          values ("0.135, 0.71");
        }
        fall_constraint (mpw_constraint_template) {
          index_1 ("0.02, 2.5");
          values ( \
            "0.186, 0.505" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_energy_template) {
          index_1 ("0.02, 0.5, 2.5");
          values ("0.0066, 0.01, 0.0139");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.02, 0.5, 2.5");
          values ("0.009, 0.012, 0.0166");
        }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (scalar) {
          values ( \
            "0" \
          );
        }
        fall_power (passive_energy_template) {
          index_1 ("0.02, 0.5, 2.5");
          values ("0.0243, 0.03, 0.0367");
        }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.02, 0.5, 2.5");
          values ("0.0245, 0.028, 0.0321");
        }
      }
      internal_power () {
        when : "(D * Q)";
        rise_power (passive_energy_template) {
          index_1 ("0.02, 0.5, 2.5");
          values ("0.0095, 0.013, 0.0168");
        }
        fall_power (passive_energy_template) {
          index_1 ("0.02, 0.5, 2.5");
          values ("0.0062, 0.01, 0.0139");
        }
      }
    }
  }
}
