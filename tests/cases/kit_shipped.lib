/* made-up kit library for the kit comparison tests; numbers are invented */
library (kit_case) {
  nom_voltage : 0.7;
  nom_temperature : 25;
  cell (KITx1) {
    leakage_power () { value : 100; when : "(CLK * !QN)"; related_pg_pin : VDD; }
    leakage_power () { value : 20;  when : "(CLK * !QN)"; related_pg_pin : VSS; }
    leakage_power () { value : 50;  when : "(!CLK * QN)"; related_pg_pin : VDD; }
    leakage_power () { value : 0;   when : "(!CLK * QN)"; related_pg_pin : VSS; }
    leakage_power () { value : 75;  related_pg_pin : VDD; }
    pin (QN) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (t) { index_1 ("5, 20"); index_2 ("1, 4"); values ("0.51, 0.53", "0.55, 0.57"); }
        fall_power (t) { index_1 ("5, 20"); index_2 ("1, 4"); values ("0.48, 0.49", "0.47, 0.46"); }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VSS;
        rise_power (t) { index_1 ("5, 20"); index_2 ("1, 4"); values ("0.62, 0.64", "0.66, 0.68"); }
        fall_power (t) { index_1 ("5, 20"); index_2 ("1, 4"); values ("0.59, 0.60", "0.58, 0.57"); }
      }
    }
    pin (CLK) {
      direction : input;
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.250, 0.245, 0.260"); }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        rise_power (scalar) { values ("0"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.199, 0.194, 0.205"); }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20, 80"); values ("0.124, 0.121, 0.130"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.178, 0.173412, 0.182"); }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (p) { index_1 ("5, 20, 80"); values ("0.176, 0.172, 0.181"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.126, 0.122, 0.131"); }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20, 80"); values ("0.122, 0.118, 0.127"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.181, 0.177, 0.186"); }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (p) { index_1 ("5, 20, 80"); values ("0.178, 0.175, 0.183"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.123, 0.119, 0.128"); }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.287, 0.283, 0.293"); }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        rise_power (scalar) { values ("0"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.224, 0.219, 0.232"); }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        when : "CLK";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20, 80"); values ("-0.0205, -0.0206, -0.0210"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.0225, 0.0226, 0.0222"); }
      }
      internal_power () {
        when : "CLK";
        related_pg_pin : VSS;
        rise_power (p) { index_1 ("5, 20, 80"); values ("0.0359, 0.0355, 0.0350"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("-0.0326, -0.0333, -0.0337"); }
      }
      internal_power () {
        when : "!CLK";
        related_pg_pin : VDD;
        rise_power (p) { index_1 ("5, 20, 80"); values ("0.0694, 0.0677, 0.0745"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.1218, 0.1199, 0.1285"); }
      }
      internal_power () {
        when : "!CLK";
        related_pg_pin : VSS;
        rise_power (p) { index_1 ("5, 20, 80"); values ("0.1385, 0.1368, 0.1435"); }
        fall_power (p) { index_1 ("5, 20, 80"); values ("0.0532, 0.0511, 0.0600"); }
      }
    }
  }
}
