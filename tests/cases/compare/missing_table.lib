/* The comparison case with the fall_transition of case_inv_1 left out */
library (compare_case) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  default_max_transition : 2;
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 2");
    index_2 ("0.002, 0.12");
  }
  power_lut_template (energy_template_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 2");
    index_2 ("0.002, 0.12");
  }
  lu_table_template (constraint_template_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.03, 2");
    index_2 ("0.03, 2");
  }
  cell (case_inv_1) {
    area : 18.144;
    cell_leakage_power : 0.0006;
    leakage_power () {
      when : "!A";
      value : 0.0004;
      related_pg_pin : "VDD";
    }
    leakage_power () {
      when : "A";
      value : 0.0008;
      related_pg_pin : "VDD";
    }
    pin (A) {
      direction : input;
      capacitance : 0.012;
      rise_capacitance : 0.0118;
      fall_capacitance : 0.0117;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.12;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          values ( \
            "0.5, 0.7", \
            "0.05, 0.9" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
            "0.4, 0.6", \
            "0.08, 0.85" \
          );
        }
        rise_transition (delay_template_2x2) {
          values ( \
            "0.025, 0.72", \
            "0.22, 0.98" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VDD";
        rise_power (energy_template_2x2) {
          values ( \
            "0.03, 0.031", \
            "0.26, 0.27" \
          );
        }
        fall_power (energy_template_2x2) {
          values ( \
            "0.02, 0.021", \
            "0.24, 0.25" \
          );
        }
      }
    }
  }
  cell (case_dfrq_1) {
    area : 108.864;
    cell_leakage_power : 0.0059;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0059;
      rise_capacitance : 0.0058;
      fall_capacitance : 0.0059;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          values ( \
            "0.066, 0.19", \
            "0.012, 0.135" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          values ( \
            "-0.04, 0.42", \
            "-0.6, 0.23" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0057;
      rise_capacitance : 0.0056;
      fall_capacitance : 0.0057;
      min_pulse_width_high : 0.21;
      min_pulse_width_low : 0.06;
      internal_power () {
        related_pg_pin : "VDD";
        rise_power (scalar) {
          values ("0.18");
        }
        fall_power (scalar) {
          values ("0.26");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.12;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_2x2) {
          values ( \
            "0.39, 0.92", \
            "0.59, 1.12" \
          );
        }
        cell_fall (delay_template_2x2) {
          values ( \
            "0.38, 0.84", \
            "0.58, 1.02" \
          );
        }
      }
    }
  }
}
