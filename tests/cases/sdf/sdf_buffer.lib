library (sdf_buffer) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.10, 0.40");
    index_2 ("0.005, 0.020, 0.080");
  }
  cell (sdf_buffer) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.050, 0.080, 0.200", \
                  "0.070, 0.110, 0.240", \
                  "0.150, 0.190, 0.330");
        }
        rise_transition (delay_3x3) {
          values ("0.030, 0.060, 0.190", \
                  "0.045, 0.075, 0.205", \
                  "0.120, 0.150, 0.270");
        }
        cell_fall (delay_3x3) {
          values ("0.040, 0.065, 0.180", \
                  "0.060, 0.095, 0.215", \
                  "0.130, 0.170, 0.300");
        }
        fall_transition (delay_3x3) {
          values ("0.025, 0.050, 0.160", \
                  "0.040, 0.066, 0.178", \
                  "0.105, 0.131, 0.240");
        }
      }
    }
  }
}
