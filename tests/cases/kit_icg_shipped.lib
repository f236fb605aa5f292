/* made-up kit library of a clock gate for the kit comparison tests; numbers are invented */
library (kit_icg_case) {
  nom_voltage : 0.7;
  nom_temperature : 25;
  cell (KITICG) {
    leakage_power () { value : 290; when : "(CLK * ENA * SE * !GCLK)"; related_pg_pin : VDD; }
    leakage_power () { value : 0;   when : "(CLK * ENA * SE * !GCLK)"; related_pg_pin : VSS; }
    leakage_power () { value : 300; when : "(CLK * ENA * SE * GCLK)"; related_pg_pin : VDD; }
    leakage_power () { value : 0;   when : "(CLK * ENA * SE * GCLK)"; related_pg_pin : VSS; }
    leakage_power () { value : 310; when : "(CLK * ENA * !SE * !GCLK)"; related_pg_pin : VDD; }
    leakage_power () { value : 0;   when : "(CLK * ENA * !SE * !GCLK)"; related_pg_pin : VSS; }
    leakage_power () { value : 320; when : "(CLK * ENA * !SE * GCLK)"; related_pg_pin : VDD; }
    leakage_power () { value : 0;   when : "(CLK * ENA * !SE * GCLK)"; related_pg_pin : VSS; }
    leakage_power () { value : 310; when : "(CLK * !ENA * SE * !GCLK)"; related_pg_pin : VDD; }
    leakage_power () { value : 0;   when : "(CLK * !ENA * SE * !GCLK)"; related_pg_pin : VSS; }
    leakage_power () { value : 320; when : "(CLK * !ENA * SE * GCLK)"; related_pg_pin : VDD; }
    leakage_power () { value : 0;   when : "(CLK * !ENA * SE * GCLK)"; related_pg_pin : VSS; }
    leakage_power () { value : 320; when : "(CLK * !ENA * !SE * !GCLK)"; related_pg_pin : VDD; }
    leakage_power () { value : 0;   when : "(CLK * !ENA * !SE * !GCLK)"; related_pg_pin : VSS; }
    leakage_power () { value : 390; when : "(CLK * !ENA * !SE * GCLK)"; related_pg_pin : VDD; }
    leakage_power () { value : 0;   when : "(CLK * !ENA * !SE * GCLK)"; related_pg_pin : VSS; }
    leakage_power () { value : 300; when : "(!CLK * ENA * SE * !GCLK)"; related_pg_pin : VDD; }
    leakage_power () { value : 0;   when : "(!CLK * ENA * SE * !GCLK)"; related_pg_pin : VSS; }
    leakage_power () { value : 320; when : "(!CLK * ENA * !SE * !GCLK)"; related_pg_pin : VDD; }
    leakage_power () { value : 0;   when : "(!CLK * ENA * !SE * !GCLK)"; related_pg_pin : VSS; }
    leakage_power () { value : 320; when : "(!CLK * !ENA * SE * !GCLK)"; related_pg_pin : VDD; }
    leakage_power () { value : 0;   when : "(!CLK * !ENA * SE * !GCLK)"; related_pg_pin : VSS; }
    leakage_power () { value : 300; when : "(!CLK * !ENA * !SE * !GCLK)"; related_pg_pin : VDD; }
    leakage_power () { value : 0;   when : "(!CLK * !ENA * !SE * !GCLK)"; related_pg_pin : VSS; }
    leakage_power () { value : 320; related_pg_pin : VDD; }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (GCLK) {
      direction : output;
      state_function : "CLK & IQ";
      internal_power () {
        related_pin : "CLK";
        when : "(ENA) + (!ENA * SE)";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0"); }
        fall_power (t) { index_1 ("5, 20"); index_2 ("1, 4"); values ("0.55, 0.56", "0.53, 0.54"); }
      }
      internal_power () {
        related_pin : "CLK";
        when : "(ENA) + (!ENA * SE)";
        related_pg_pin : VSS;
        rise_power (scalar) { values ("0"); }
        fall_power (t) { index_1 ("5, 20"); index_2 ("1, 4"); values ("0.02, 0.03", "0.01, 0.02"); }
      }
      internal_power () {
        related_pin : "CLK";
        when : "(!ENA * !SE)";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0"); }
        fall_power (t) { index_1 ("5, 20"); index_2 ("1, 4"); values ("0.76, 0.77", "0.74, 0.75"); }
      }
      internal_power () {
        related_pin : "CLK";
        when : "(!ENA * !SE)";
        related_pg_pin : VSS;
        rise_power (scalar) { values ("0"); }
        fall_power (t) { index_1 ("5, 20"); index_2 ("1, 4"); values ("0.31, 0.32", "0.29, 0.30"); }
      }
    }
    pin (CLK) {
      direction : input;
      internal_power () {
        when : "(ENA * !GCLK) + (!ENA * SE * !GCLK)";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.66, 0.65"); }
      }
      internal_power () {
        when : "(ENA * !GCLK) + (!ENA * SE * !GCLK)";
        related_pg_pin : VSS;
        rise_power (scalar) { values ("0"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.19, 0.18"); }
      }
      internal_power () {
        when : "(!ENA * !SE * !GCLK)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20"); values ("-0.14, -0.145"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.32, 0.315"); }
      }
      internal_power () {
        when : "(!ENA * !SE * !GCLK)";
        related_pg_pin : VSS;
        rise_power (p) { index_1 ("5, 20"); values ("0.26, 0.255"); }
        fall_power (p) { index_1 ("5, 20"); values ("-0.08, -0.088"); }
      }
    }
    pin (ENA) {
      direction : input;
      internal_power () {
        when : "(CLK * SE) + (!CLK * SE * !GCLK)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20"); values ("0.004, 0.005"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.003, 0.002"); }
      }
      internal_power () {
        when : "(CLK * SE) + (!CLK * SE * !GCLK)";
        related_pg_pin : VSS;
        rise_power (p) { index_1 ("5, 20"); values ("0.056, 0.056"); }
        fall_power (p) { index_1 ("5, 20"); values ("-0.056, -0.056"); }
      }
      internal_power () {
        when : "(CLK * !SE)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20"); values ("0.024, 0.02"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.18, 0.174"); }
      }
      internal_power () {
        when : "(CLK * !SE)";
        related_pg_pin : VSS;
        rise_power (p) { index_1 ("5, 20"); values ("0.144, 0.139"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.058, 0.053"); }
      }
      internal_power () {
        when : "(!CLK * !SE * !GCLK)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20"); values ("0.374, 0.368"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.449, 0.443"); }
      }
      internal_power () {
        when : "(!CLK * !SE * !GCLK)";
        related_pg_pin : VSS;
        rise_power (p) { index_1 ("5, 20"); values ("0.409, 0.403"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.416, 0.41"); }
      }
    }
    pin (SE) {
      direction : input;
      internal_power () {
        when : "(CLK * ENA) + (!CLK * ENA * !GCLK)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20"); values ("-0.019, -0.021"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.023, 0.023"); }
      }
      internal_power () {
        when : "(CLK * ENA) + (!CLK * ENA * !GCLK)";
        related_pg_pin : VSS;
        rise_power (p) { index_1 ("5, 20"); values ("0.058, 0.058"); }
        fall_power (p) { index_1 ("5, 20"); values ("-0.056, -0.056"); }
      }
      internal_power () {
        when : "(CLK * !ENA)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20"); values ("0.024, 0.021"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.2, 0.196"); }
      }
      internal_power () {
        when : "(CLK * !ENA)";
        related_pg_pin : VSS;
        rise_power (p) { index_1 ("5, 20"); values ("0.172, 0.169"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.051, 0.046"); }
      }
      internal_power () {
        when : "(!CLK * !ENA * !GCLK)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20"); values ("0.373, 0.369"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.471, 0.465"); }
      }
      internal_power () {
        when : "(!CLK * !ENA * !GCLK)";
        related_pg_pin : VSS;
        rise_power (p) { index_1 ("5, 20"); values ("0.436, 0.432"); }
        fall_power (p) { index_1 ("5, 20"); values ("0.408, 0.403"); }
      }
    }
  }
}
