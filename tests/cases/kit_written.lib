/* made-up written library for the kit comparison tests; numbers are invented */
library (kit_case_written) {
  cell (KITx1) {
    leakage_power () { when : "(CLK * !QN)"; value : 96; related_pg_pin : VDD; }
    leakage_power () { when : "(!CLK * QN)"; value : 45; related_pg_pin : VDD; }
    pin (CLK) {
      direction : input;
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.51, 0.4998, 0.5304"); }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20, 80"); values ("0.24304, 0.23716, 0.2548"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.34888, 0.33988752, 0.35672"); }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20, 80"); values ("0.24888, 0.24072, 0.25908"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.36924, 0.36108, 0.37944"); }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.56252, 0.55468, 0.57428"); }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20, 80"); values ("-0.04223, -0.042436, -0.04326"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.04635, 0.046556, 0.045732"); }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20, 80"); values ("-0.03977, -0.039964, -0.04074"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.04365, 0.043844, 0.043068"); }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20, 80"); values ("0.142964, 0.139462, 0.15347"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.250908, 0.246994, 0.26471"); }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20, 80"); values ("0.134636, 0.131338, 0.14453"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.236292, 0.232606, 0.24929"); }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (t) { index_1 ("5, 20"); index_2 ("1, 4"); values ("0.969, 1.113", "1.045, 1.083"); }
        fall_power (t) { index_1 ("5, 20"); index_2 ("1, 4"); values ("0.864, 1.078", "0.846, 1.012"); }
      }
    }
  }
}
