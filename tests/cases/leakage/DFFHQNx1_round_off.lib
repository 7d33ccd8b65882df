/*
  leakage of DFFHQNx1_ASAP7_75t_R as run char-tt-20261221T165504Z wrote it, from the supply current of
  DC points on the real parasitic resistances; the rest of the cell is cut away
*/
library (irlpi_DFFHQNx1_ASAP7_75t_R_tt) {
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
  lu_table_template (width_7) {
    variable_1 : constrained_pin_transition ;
    index_1 ("5, 10, 20, 40, 80, 160, 320") ;
  }
  power_lut_template (passive_7) {
    variable_1 : input_transition_time ;
    index_1 ("5, 10, 20, 40, 80, 160, 320") ;
  }
  lu_table_template (constraint_7x7) {
    variable_1 : constrained_pin_transition ;
    variable_2 : related_pin_transition ;
    index_1 ("5, 10, 20, 40, 80, 160, 320") ;
    index_2 ("5, 10, 20, 40, 80, 160, 320") ;
  }
  lu_table_template (delay_7x10) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("5, 10, 20, 40, 80, 160, 320") ;
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64") ;
  }
  output_current_template (current) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    variable_3 : time ;
  }
  power_lut_template (energy_7x10) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("5, 10, 20, 40, 80, 160, 320") ;
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64") ;
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916 ;
    cell_leakage_power : 178.605 ;
    leakage_power () {
      when : "CLK * D * !QN" ;
      value : 146.107 ;
      related_pg_pin : VDD ;
    }
    leakage_power () {
      when : "CLK * D * QN" ;
      value : 162.66 ;
      related_pg_pin : VDD ;
    }
    leakage_power () {
      when : "CLK * !D * !QN" ;
      value : 171.128 ;
      related_pg_pin : VDD ;
    }
    leakage_power () {
      when : "CLK * !D * QN" ;
      value : 147.902 ;
      related_pg_pin : VDD ;
    }
    leakage_power () {
      when : "!CLK * D * !QN" ;
      value : 194.824 ;
      related_pg_pin : VDD ;
    }
    leakage_power () {
      when : "!CLK * D * QN" ;
      value : 207.202 ;
      related_pg_pin : VDD ;
    }
    leakage_power () {
      when : "!CLK * !D * !QN" ;
      value : 213.045 ;
      related_pg_pin : VDD ;
    }
    leakage_power () {
      when : "!CLK * !D * QN" ;
      value : 185.973 ;
      related_pg_pin : VDD ;
    }
  }
}
