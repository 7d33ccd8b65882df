library (case_unclosed) {
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition ;
    variable_2 : related_pin_transition ;
    index_1 ("10, 20, 40") ;
    index_2 ("5, 15, 35") ;
  }
  cell (CASE_DFF) {
    pin (D) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_3x3) {
          values ( \
            "3, 5, 11", \
            "4, 8, 15", \
            "7, 10, 25" \
          ) ;
      }
    }
  }
}
