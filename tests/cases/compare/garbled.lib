/* The comparison case with its end cut off inside a table */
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
            "0.05,