/* A flip-flop case for the second simulation's reader: sabl_dff_1 characterised on its schematic netlist */
library (sabl_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.003;
  default_input_pin_cap : 0.003;
  default_output_pin_cap : 0;
  default_max_transition : 0.5;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (sabl_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sabl_typ_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.25, 0.5");
    index_2 ("0.001, 0.0025, 0.005, 0.0115, 0.02");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.25, 0.5");
    index_2 ("0.001, 0.0025, 0.005, 0.0115, 0.02");
  }
  cell (sabl_dff_1) {
    area : 83.4624;
    cell_leakage_power : 870.5;
    leakage_power () {
      value : 512.909;
      when : "!CLK & D & !D_N & IQ & !IQN";
    }
    leakage_power () {
      value : 1049.3;
      when : "CLK & D & !D_N & IQ & !IQN";
    }
    leakage_power () {
      value : 1049.3;
      when : "CLK & !D & D_N & !IQ & IQN";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00351578;
      rise_capacitance : 0.00350055;
      fall_capacitance : 0.003531;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("-0.0412");
        }
        fall_constraint (scalar) {
          values ("-0.0387");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.0541");
        }
        fall_constraint (scalar) {
          values ("0.0563");
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00351578;
      rise_capacitance : 0.00350055;
      fall_capacitance : 0.003531;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("-0.0387");
        }
        fall_constraint (scalar) {
          values ("-0.0412");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.0563");
        }
        fall_constraint (scalar) {
          values ("0.0541");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0140576;
      rise_capacitance : 0.0142327;
      fall_capacitance : 0.0138825;
      max_transition : 0.5;
      min_pulse_width_high : 0.612;
      min_pulse_width_low : 0.445;
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "CLK & IQ";
      max_capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ( \
            "0.102341, 0.111982, 0.125106, 0.152885, 0.184452", \
            "0.115698, 0.125584, 0.138894, 0.166954, 0.199005", \
            "0.139577, 0.149362, 0.16254, 0.190505, 0.222413", \
            "0.169805, 0.180051, 0.193605, 0.221408, 0.252478", \
            "0.205803, 0.216807, 0.231423, 0.261221, 0.293751" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0300862, 0.0378297, 0.0489727, 0.0781546, 0.118342", \
            "0.0313615, 0.0379784, 0.0494893, 0.0793073, 0.120108", \
            "0.0308944, 0.0385254, 0.0498073, 0.0792102, 0.119966", \
            "0.0339295, 0.0408233, 0.0509981, 0.0784159, 0.115902", \
            "0.0379897, 0.045142, 0.0561141, 0.0833959, 0.119348" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (delay_5x5) {
          values ( \
            "0.0787978, 0.0858107, 0.0950557, 0.115047, 0.139147", \
            "0.0912124, 0.0981535, 0.107388, 0.127499, 0.15171", \
            "0.121583, 0.128519, 0.13777, 0.157896, 0.182329", \
            "0.17108, 0.178959, 0.189034, 0.209694, 0.234008", \
            "0.234012, 0.244183, 0.256603, 0.279207, 0.303313" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0222568, 0.0275514, 0.0355739, 0.0578295, 0.0888321", \
            "0.0222437, 0.0275845, 0.0355704, 0.0578005, 0.0888053", \
            "0.0220286, 0.0272953, 0.0361515, 0.0589779, 0.0896092", \
            "0.0273203, 0.0330474, 0.0407588, 0.0624032, 0.0916125", \
            "0.0384155, 0.0436321, 0.0511043, 0.0709084, 0.0978945" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ( \
            "0.00541801, 0.0054193, 0.00542361, 0.00543162, 0.00543766", \
            "0.00495721, 0.00495398, 0.0049532, 0.00495924, 0.00497217", \
            "0.00481197, 0.00480485, 0.00479361, 0.00478377, 0.00479286", \
            "0.00484465, 0.00480395, 0.00471903, 0.00467141, 0.00464185", \
            "0.00504389, 0.00501926, 0.00499387, 0.00492118, 0.00485118" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0250186, 0.0250663, 0.0251195, 0.0251657, 0.0251732", \
            "0.0244917, 0.0245324, 0.0245789, 0.0246274, 0.0246427", \
            "0.0239781, 0.0240003, 0.024026, 0.024064, 0.0240898", \
            "0.0238906, 0.0238806, 0.0238712, 0.0238946, 0.0239115", \
            "0.0240458, 0.0240137, 0.0239952, 0.0239742, 0.0239609" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "CLK & IQN";
      max_capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ( \
            "0.102341, 0.111982, 0.125106, 0.152885, 0.184452", \
            "0.115698, 0.125584, 0.138894, 0.166954, 0.199005", \
            "0.139577, 0.149362, 0.16254, 0.190505, 0.222413", \
            "0.169805, 0.180051, 0.193605, 0.221408, 0.252478", \
            "0.205803, 0.216807, 0.231423, 0.261221, 0.293751" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0300862, 0.0378298, 0.04897, 0.0781546, 0.118342", \
            "0.0313615, 0.0379784, 0.0494893, 0.0793073, 0.120108", \
            "0.0308944, 0.0385254, 0.0498073, 0.0792102, 0.119966", \
            "0.0339296, 0.0408233, 0.0509981, 0.0784159, 0.115902", \
            "0.0379897, 0.045142, 0.0561141, 0.0833959, 0.119348" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (delay_5x5) {
          values ( \
            "0.0787978, 0.0858107, 0.0950557, 0.115047, 0.139147", \
            "0.0912124, 0.0981535, 0.107388, 0.127499, 0.15171", \
            "0.121583, 0.128519, 0.13777, 0.157896, 0.182329", \
            "0.17108, 0.178959, 0.189033, 0.209693, 0.234007", \
            "0.234012, 0.244183, 0.256604, 0.279207, 0.303313" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0222568, 0.0275514, 0.0355739, 0.0578295, 0.088832", \
            "0.0222437, 0.0275845, 0.0355704, 0.0578004, 0.0888053", \
            "0.0220286, 0.0272953, 0.0361515, 0.0589779, 0.0896092", \
            "0.0273208, 0.0330476, 0.0407588, 0.0624033, 0.0916126", \
            "0.0384155, 0.0436321, 0.0511043, 0.0709084, 0.0978945" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          values ( \
            "0.00541698, 0.00541827, 0.00542257, 0.00543058, 0.00543664", \
            "0.0049561, 0.0049529, 0.00495209, 0.00495813, 0.00497107", \
            "0.00481197, 0.00480484, 0.0047936, 0.00478377, 0.00479285", \
            "0.00484457, 0.00480385, 0.00471899, 0.00467138, 0.00464182", \
            "0.00504394, 0.0050193, 0.00499391, 0.00492122, 0.00485121" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.0250184, 0.0250662, 0.0251194, 0.0251655, 0.0251731", \
            "0.0244917, 0.0245324, 0.0245789, 0.0246274, 0.0246427", \
            "0.0239781, 0.0240003, 0.024026, 0.024064, 0.0240898", \
            "0.0238905, 0.0238805, 0.0238711, 0.0238945, 0.0239115", \
            "0.0240458, 0.0240137, 0.0239952, 0.0239742, 0.0239609" \
          );
        }
      }
    }
  }
}
