/* crosscheck case: both cells in the form python -m sabl.liberty writes, cut to the groups
   python -m sabl.crosscheck reads; the energy tables are the typical corner's 5 by 5 grid */
library (sabl_typ_1p20V_25C) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12, 0.25, 0.5");
    index_2 ("0.001, 0.0025, 0.005, 0.0115, 0.02");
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
        rise_power (energy_5x5) {
          values ( \
            "0.0139254, 0.0139218, 0.0139211, 0.0138941, 0.0138073", \
            "0.0143019, 0.0142928, 0.0142916, 0.0142495, 0.0141494", \
            "0.0141421, 0.0141415, 0.0141319, 0.0140576, 0.0139361", \
            "0.0139253, 0.0138731, 0.0138007, 0.0136516, 0.0135099", \
            "0.0133112, 0.0132447, 0.0131694, 0.0130083, 0.0128531" \
          );
        }
        fall_power (energy_5x5) {
          values ( \
            "0.00187428, 0.0019305, 0.00202347, 0.00237255, 0.00297657", \
            "0.00181034, 0.00186974, 0.0019828, 0.00235443, 0.00296828", \
            "0.00172752, 0.00179218, 0.00192589, 0.00231124, 0.00293749", \
            "0.0016825, 0.00176056, 0.00187992, 0.00225225, 0.00289199", \
            "0.00193408, 0.00198677, 0.00208967, 0.00245771, 0.00310291" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_5x5) {
          values ( \
            "0.00107843, 0.00110079, 0.00113775, 0.00135921, 0.00188488", \
            "0.00109202, 0.00110432, 0.00113935, 0.0013651, 0.00189737", \
            "0.00107572, 0.00108959, 0.0011418, 0.00138251, 0.00193425", \
            "0.00105393, 0.00109304, 0.00115475, 0.0014128, 0.00196615", \
            "0.00106929, 0.00110784, 0.00117702, 0.00143718, 0.00198921" \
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
