/* crosscheck case: both cells in the form python -m sabl.liberty writes, cut to the groups
   python -m sabl.crosscheck reads; a 2 by 2 energy grid around slew 0.05 ns, load 0.0115 pF */
library (sabl_typ_1p20V_25C) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05");
    index_2 ("0.005, 0.0115");
  }
  cell (sabl_buf_1) {
    leakage_power () {
      value : 98.8027;
      when : "!A & A_N";
    }
    leakage_power () {
      value : 98.8027;
      when : "A & !A_N";
    }
    leakage_power () {
      value : 136.045;
      when : "A & A_N";
    }
    pin (A) {
      direction : input;
    }
    pin (A_N) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A_N";
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
    }
  }
  cell (sabl_xor2n_1) {
    leakage_power () {
      value : 22.3646;
      when : "!A & !A_N & !B & !B_N & !CLK";
    }
    leakage_power () {
      value : 191.567;
      when : "!A & A_N & !B & B_N & CLK";
    }
    pin (A) {
      direction : input;
    }
    pin (A_N) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (B_N) {
      direction : input;
    }
    pin (CLK) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(CLK & ((A & B) | (A_N & B_N)))";
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) {
          values ( \
            "0.0140618, 0.0140343", \
            "0.0144374, 0.0143887" \
          );
        }
        fall_power (energy_2x2) {
          values ( \
            "0.00186837, 0.00236664", \
            "0.00179422, 0.00234416" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_2x2) {
          values ( \
            "0.001075, 0.00135255", \
            "0.00108757, 0.00135863" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!(CLK & ((A & B_N) | (A_N & B)))";
    }
  }
}
