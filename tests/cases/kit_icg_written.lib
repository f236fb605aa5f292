/* made-up written library of a clock gate for the kit comparison tests; numbers are invented */
library (kit_icg_case_written) {
  cell (KITICG) {
    leakage_power () { when : "(!ENA * !SE * !CLK * !GCLK)"; value : 240; related_pg_pin : VDD; }
    leakage_power () { when : "(!ENA * !SE * CLK * !GCLK)"; value : 250; related_pg_pin : VDD; }
    leakage_power () { when : "(!ENA * !SE * CLK * GCLK)"; value : 300; related_pg_pin : VDD; }
    leakage_power () { when : "(!ENA * SE * !CLK * !GCLK)"; value : 250; related_pg_pin : VDD; }
    leakage_power () { when : "(!ENA * SE * CLK * !GCLK)"; value : 240; related_pg_pin : VDD; }
    leakage_power () { when : "(!ENA * SE * CLK * GCLK)"; value : 250; related_pg_pin : VDD; }
    leakage_power () { when : "(ENA * !SE * !CLK * !GCLK)"; value : 250; related_pg_pin : VDD; }
    leakage_power () { when : "(ENA * !SE * CLK * !GCLK)"; value : 240; related_pg_pin : VDD; }
    leakage_power () { when : "(ENA * !SE * CLK * GCLK)"; value : 250; related_pg_pin : VDD; }
    leakage_power () { when : "(ENA * SE * !CLK * !GCLK)"; value : 230; related_pg_pin : VDD; }
    leakage_power () { when : "(ENA * SE * CLK * !GCLK)"; value : 220; related_pg_pin : VDD; }
    leakage_power () { when : "(ENA * SE * CLK * GCLK)"; value : 230; related_pg_pin : VDD; }
    latch (IQ,IQN) {
      enable : "!CLK";
      data_in : "ENA + SE";
    }
    pin (ENA) {
      direction : input;
      internal_power () {
        when : "(!SE * !CLK)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20"); values ("0.74, 0.734"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.89, 0.883"); }
      }
      internal_power () {
        when : "(!SE * CLK)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20"); values ("1.33, 1.324"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.14, 0.138"); }
      }
      internal_power () {
        when : "(SE * !CLK)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20"); values ("0.009, 0.008"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.005, 0.005"); }
      }
      internal_power () {
        when : "(SE * CLK)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20"); values ("0.009, 0.01"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.006, 0.004"); }
      }
    }
    pin (SE) {
      direction : input;
      internal_power () {
        when : "(!ENA * !CLK)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20"); values ("0.742, 0.736"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.936, 0.93"); }
      }
      internal_power () {
        when : "(!ENA * CLK)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20"); values ("1.333, 1.327"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.17, 0.168"); }
      }
      internal_power () {
        when : "(ENA * !CLK)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20"); values ("-0.04, -0.042"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.046, 0.046"); }
      }
      internal_power () {
        when : "(ENA * CLK)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20"); values ("-0.04, -0.042"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.046, 0.046"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      internal_power () {
        when : "(!ENA * !SE)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20"); values ("-0.255, -0.261"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.636, 0.631"); }
      }
    }
    pin (GCLK) {
      direction : output;
      function : "CLK * IQ";
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (t) { index_1 ("5, 20"); index_2 ("1, 4"); values ("0.05, 0.06", "0.05, 0.06"); }
        fall_power (t) { index_1 ("5, 20"); index_2 ("1, 4"); values ("1.06, 1.08", "1.04, 1.05"); }
      }
    }
  }
}
