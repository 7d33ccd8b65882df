/* test template, filled in with its tables and vectors by tests/test_check_currents.py */
library (case_inverter) {
  delay_model : table_lookup ;
  time_unit : "1ps" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1pW" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1, ff) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 10 ;
  slew_upper_threshold_pct_rise : 90 ;
  slew_lower_threshold_pct_fall : 10 ;
  slew_upper_threshold_pct_fall : 90 ;
  slew_derate_from_library : 1 ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 0.7 ;
  voltage_map (VDD, 0.7) ;
  voltage_map (VSS, 0) ;
  operating_conditions (PVT_0P7V_25C) {
    process : 1 ;
    temperature : 25 ;
    voltage : 0.7 ;
  }
  default_operating_conditions : PVT_0P7V_25C ;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("10, 30, 90") ;
    index_2 ("1, 3, 9") ;
  }
  output_current_template (current) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    variable_3 : time ;
  }
  cell (CASE_INV) {
    area : 0.04374 ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : "VDD" ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : "VSS" ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.6 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      max_capacitance : 9 ;
      timing () {
        related_pin : "A" ;
        timing_type : combinational ;
        timing_sense : negative_unate ;
        cell_rise (delay_3x3) {
          values ("$cell_rise_1", "$cell_rise_2", "$cell_rise_3") ;
        }
        rise_transition (delay_3x3) {
          values ("$rise_transition_1", "$rise_transition_2", "$rise_transition_3") ;
        }
        cell_fall (delay_3x3) {
          values ("$cell_fall_1", "$cell_fall_2", "$cell_fall_3") ;
        }
        fall_transition (delay_3x3) {
          values ("$fall_transition_1", "$fall_transition_2", "$fall_transition_3") ;
        }
        output_current_rise () {
$vectors_rise
        }
        output_current_fall () {
$vectors_fall
        }
      }
    }
  }
}
