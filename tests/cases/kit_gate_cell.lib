/* made-up kit gate library for the gate leakage tests; numbers are invented */
library (kit_case_gates) {
  nom_temperature : 25;
  nom_voltage : 0.7;
  cell (KITINV) {
area : 0.04374
    pg_pin (VDD) {
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
    }
    leakage_power () { value : 41.5; when : "(A * !Y)"; related_pg_pin : VDD; }
    leakage_power () { value : 0.5;  when : "(A * !Y)"; related_pg_pin : VSS; }
    leakage_power () { value : 36.4; when : "(!A * Y)"; related_pg_pin : VDD; }
    leakage_power () { value : 0;    when : "(!A * Y)"; related_pg_pin : VSS; }
    leakage_power () { value : 39.2; related_pg_pin : VDD; }
    pin (Y) {
      direction : output;
      function : "!A";
    }
    pin (A) {
      direction : input;
    }
  }
}
