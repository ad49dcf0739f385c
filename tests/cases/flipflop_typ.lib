/* sabl_dff_1 alone at typ_1p20V_25C, carrying the figures of the bench case of the same corner */
library (sabl_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12");
    index_2 ("0.001, 0.0025, 0.005");
  }
  cell (sabl_dff_1) {
    area : 30.2;
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("-0.0617");
        }
        fall_constraint (scalar) {
          values ("-0.064");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.0274");
        }
        fall_constraint (scalar) {
          values ("0.0263");
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("-0.064");
        }
        fall_constraint (scalar) {
          values ("-0.0617");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.0263");
        }
        fall_constraint (scalar) {
          values ("0.0274");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
      min_pulse_width_high : 0.2743;
      min_pulse_width_low : 0.2404;
      min_period : 0.5812;
    }
    pin (Q) {
      direction : output;
      function : "CLK & IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "0.150, 0.155, 0.165", \
            "0.154, 0.159, 0.169", \
            "0.160, 0.165, 0.175" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (delay_3x3) {
          values ( \
            "0.090, 0.095, 0.105", \
            "0.094, 0.099, 0.109", \
            "0.100, 0.105, 0.115" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "CLK & IQN";
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (delay_3x3) {
          values ( \
            "0.091, 0.096, 0.106", \
            "0.095, 0.100, 0.110", \
            "0.101, 0.106, 0.116" \
          );
        }
      }
    }
  }
}
