/* block.test: a small table set whose entries all differ */
library (block_tables) {
  cell (DFFHQNx1_ASAP7_75t_R) {
    leakage_power () {
      when : "(!CLK * D * !QN)";
      value : 100;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * QN)";
      value : 120;
      related_pg_pin : VDD;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.5;
      rise_capacitance : 0.5;
      fall_capacitance : 0.45;
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 30");
          values ("1.0, 1.4");
        }
        fall_power (scalar) {
          values ("2.0");
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("3.0");
        }
        fall_power (scalar) {
          values ("4.0");
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0.25");
        }
        fall_power (scalar) {
          values ("5.0");
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0.5");
        }
        fall_power (scalar) {
          values ("6.0");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.6;
      rise_capacitance : 0.6;
      fall_capacitance : 0.55;
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0.7");
        }
        fall_power (scalar) {
          values ("0.8");
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0.9");
        }
        fall_power (scalar) {
          values ("1.1");
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("-0.1");
        }
        fall_power (passive_power_template_2x1) {
          index_1 ("10, 30");
          values ("0.2, 0.6");
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 30");
          values ("-0.3, -0.1");
        }
        fall_power (scalar) {
          values ("0.4");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        rise_transition (delay_template_2x2) {
          index_1 ("10, 30");
          index_2 ("1, 2");
          values ("30, 32", "34, 36");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("10, 30");
          index_2 ("1, 2");
          values ("40, 42", "44, 46");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_2x2) {
          index_1 ("10, 30");
          index_2 ("1, 2");
          values ("10, 12", "14, 16");
        }
        fall_power (power_template_2x2) {
          index_1 ("10, 30");
          index_2 ("1, 2");
          values ("20, 22", "24, 26");
        }
      }
    }
  }
}
