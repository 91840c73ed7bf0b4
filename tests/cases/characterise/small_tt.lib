/* test input: a 3 x 3 Liberty of yolk_clkinv_4 with round numbers, the grid point of the specify block at 0.05 ns and 0.02 pF */
library (small_tt) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (yolk_delay_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2, 3") ;
    index_2 ("1, 2, 3") ;
  }
  cell (yolk_clkinv_4) {
    area : 7.507200 ;
    pin (A) {
      direction : input ;
      capacitance : 0.007500 ;
      rise_capacitance : 0.007600 ;
      fall_capacitance : 0.007400 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (yolk_delay_3x3) {
          index_1 ("0.010000, 0.050000, 0.200000") ;
          index_2 ("0.005000, 0.020000, 0.080000") ;
          values ( \
            "0.015000, 0.030000, 0.090000", \
            "0.021000, 0.034000, 0.095000", \
            "0.045000, 0.060000, 0.120000"\
          ) ;
        }
        rise_transition (yolk_delay_3x3) {
          index_1 ("0.010000, 0.050000, 0.200000") ;
          index_2 ("0.005000, 0.020000, 0.080000") ;
          values ( \
            "0.012000, 0.040000, 0.150000", \
            "0.016000, 0.042000, 0.152000", \
            "0.050000, 0.070000, 0.170000"\
          ) ;
        }
        cell_fall (yolk_delay_3x3) {
          index_1 ("0.010000, 0.050000, 0.200000") ;
          index_2 ("0.005000, 0.020000, 0.080000") ;
          values ( \
            "0.013000, 0.027000, 0.082000", \
            "0.019000, 0.031000, 0.087000", \
            "0.040000, 0.055000, 0.110000"\
          ) ;
        }
        fall_transition (yolk_delay_3x3) {
          index_1 ("0.010000, 0.050000, 0.200000") ;
          index_2 ("0.005000, 0.020000, 0.080000") ;
          values ( \
            "0.010000, 0.035000, 0.130000", \
            "0.014000, 0.037000, 0.132000", \
            "0.045000, 0.062000, 0.150000"\
          ) ;
        }
      }
    }
  }
}
