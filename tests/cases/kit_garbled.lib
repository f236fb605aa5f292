/* made-up kit library with a broken group, for the kit comparison tests */
library (kit_case_garbled) {
  cell (KITx1) {
    leakage_power () { value : 100; when : "(CLK * !QN)"; related_pg_pin : VDD; }
    pin (QN) {
      internal_power () {
        related_pin "CLK";
        rise_power (t) { index_1 ("5, 20"); values ("0.51, 0.53"); }
      }
    }
  }
}
