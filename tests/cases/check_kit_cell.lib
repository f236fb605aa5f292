/* made-up kit cell for the kit median tests; numbers are invented */
cell (KITx1) {
  leakage_power () { value : 100; when : "(CLK * !QN)"; related_pg_pin : VDD; }
  leakage_power () { value : 20;  when : "(CLK * !QN)"; related_pg_pin : VSS; }
  leakage_power () { value : 50;  when : "(!CLK * QN)"; related_pg_pin : VDD; }
  leakage_power () { value : 0;   when : "(!CLK * QN)"; related_pg_pin : VSS; }
  leakage_power () { value : 75;  related_pg_pin : VDD; }
  pin (QN) {
    internal_power () {
      related_pin : "CLK";
      related_pg_pin : VDD;
      rise_power (t) { index_1 ("5, 10"); index_2 ("1, 2"); values ("1.0, 2.0", "3.0, 4.0"); }
      fall_power (t) { index_1 ("5, 10"); index_2 ("1, 2"); values ("0.5, 0.5", "0.5, 0.5"); }
    }
    internal_power () {
      related_pin : "CLK";
      related_pg_pin : VSS;
      rise_power (t) { index_1 ("5, 10"); index_2 ("1, 2"); values ("0.1, 0.2", "0.3, 0.4"); }
      fall_power (t) { index_1 ("5, 10"); index_2 ("1, 2"); values ("1.0, 1.0", "1.0, 1.0"); }
    }
  }
}
