/* pisublib test case: a library header in ps, fF, mV, mA, nW and ohm,
   with thresholds that differ from the shipped 50/20/80, to check that
   the reader converts units and the builder copies the header's values. */
library (case_header_ps_ff) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1mV";
  current_unit : "1mA";
  pulling_resistance_unit : "1ohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 45;
  input_threshold_pct_fall : 55;
  output_threshold_pct_rise : 48;
  output_threshold_pct_fall : 52;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.5;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1200;
  operating_conditions (case_header_op) {
    process : 1;
    temperature : 25;
    voltage : 1200;
  }
  default_operating_conditions : case_header_op;
  lu_table_template (case_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.6, 2507.4");
    index_2 ("1, 300");
  }
  cell (case_buf) {
    area : 7.5;
    pin (A) {
      direction : input;
      capacitance : 2.5;
      max_transition : 2507.4;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 300;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (case_delay_2x2) {
          values ( \
            "20, 120", \
            "60, 200" \
          );
        }
      }
    }
  }
}
