/* gate_fixture_cell: nldm_cell of data/tt/gate_fixture_cell.json, header and template of sg13g2_stdcell_typ_1p20V_25C.lib */

library (gate_fixture_cell_nldm_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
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
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (gate_fixture_cell) {
    area : 12.5;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.0016;
      rise_capacitance : 0.00162;
      fall_capacitance : 0.00158;
      rise_capacitance_range (0.00162, 0.00162);
      fall_capacitance_range (0.00158, 0.00158);
      max_transition : 0.6;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      nextstate_type : data;
      capacitance : 0.00124;
      rise_capacitance : 0.00121;
      fall_capacitance : 0.00127;
      rise_capacitance_range (0.00121, 0.00121);
      fall_capacitance_range (0.00127, 0.00127);
      max_transition : 0.6;
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.09;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.02, 0.08, 0.25, 0.6");
          index_2 ("0.001, 0.008, 0.03, 0.09");
          values ( \
            "0.09874, 0.11879, 0.17669, 0.29525", \
            "0.10143, 0.12223, 0.18251, 0.30755", \
            "0.11022, 0.13316, 0.20018, 0.34357", \
            "0.13377, 0.16113, 0.242, 0.4232" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.02, 0.08, 0.25, 0.6");
          index_2 ("0.001, 0.008, 0.03, 0.09");
          values ( \
            "0.02345, 0.0596, 0.16938, 0.43926", \
            "0.02423, 0.06075, 0.17172, 0.44484", \
            "0.02642, 0.06402, 0.17835, 0.46065", \
            "0.03093, 0.07074, 0.192, 0.4932" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.02, 0.08, 0.25, 0.6");
          index_2 ("0.001, 0.008, 0.03, 0.09");
          values ( \
            "0.11303, 0.12897, 0.17521, 0.27181", \
            "0.11537, 0.13194, 0.18016, 0.28216", \
            "0.12298, 0.14133, 0.19516, 0.31246", \
            "0.14319, 0.16522, 0.2306, 0.3794" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.02, 0.08, 0.25, 0.6");
          index_2 ("0.001, 0.008, 0.03, 0.09");
          values ( \
            "0.01811, 0.04519, 0.12712, 0.32596", \
            "0.01875, 0.04613, 0.12898, 0.33034", \
            "0.02057, 0.04878, 0.13425, 0.34275", \
            "0.02432, 0.05424, 0.1451, 0.3683" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
