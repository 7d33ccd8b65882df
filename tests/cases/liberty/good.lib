/* a cut-down library in irlpi's form */
library (case_reader) {
  time_unit : "1ps" ;
  capacitive_load_unit (1, ff) ;
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition ;
    index_1 ("10, 20, 40") ;
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition ;
    variable_2 : related_pin_transition ;
    index_1 ("10, 20, 40") ;
    index_2 ("5, 15, 35") ;
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time ;
    index_1 ("10, 20, 40") ;
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("10, 40") ;
    index_2 ("1, 4") ;
  }
  cell (CASE_DFF) {
    area : 0.3 ;
    pin (CLK) {
      direction : input ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (width_3) {
          values ("30, 34, 50") ;
        }
      }
      internal_power () {
        when : "!D * QN" ;
        rise_power (passive_3) {
          values ("0.5, 0.4, 0.6") ;
        }
        fall_power (passive_3) {
          index_1 ("10, 20, 40") ;
          values ("0.7, 0.8, 0.9") ;
        }
      }
    }
    pin (D) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_3x3) {
          index_1 ("10, 20, 40") ;
          index_2 ("5, 15, 35") ;
          values ( \
            "3, 5, 11", \
            "4, 8, 15", \
            "7, 10, 25" \
          ) ;
        }
      }
      internal_power () {
        when : "CLK * QN" ;
        rise_power (passive_3) {
          values ("-0.08, -0.07, -0.06") ;
        }
        fall_power (passive_3) {
          values ("0.09, 0.1, 0.12") ;
        }
      }
      internal_power () {
        when : "!CLK * QN" ;
        rise_power (passive_3) {
          values ("0.28, 0.27, 0.3") ;
        }
        fall_power (passive_3) {
          values ("0.48, 0.47, 0.5") ;
        }
      }
    }
    pin (QN) {
      direction : output ;
      function : "IQN" ;
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_2x2) {
          values ("1.0, 1.2", "1.4, 1.8") ;
        }
        fall_power (energy_2x2) {
          values ("0.9, 0.95", "0.92, 0.99") ;
        }
      }
    }
  }
}
