/* block.test: a small clock gate table set whose entries all differ */
library (block_icg_tables) {
  cell (ICGx1_ASAP7_75t_R) {
    clock_gating_integrated_cell : latch_posedge_precontrol;
    leakage_power () {
      when : "(ENA * !SE * !CLK * !GCLK)";
      value : 200;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!ENA * SE * !CLK * !GCLK)";
      value : 210;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!ENA * !SE * !CLK * !GCLK)";
      value : 190;
      related_pg_pin : VDD;
    }
    latch (IQ,IQN) {
      enable : "!CLK";
      data_in : "ENA + SE";
    }
    pin (ENA) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.4;
      rise_capacitance : 0.4;
      fall_capacitance : 0.38;
      internal_power () {
        when : "(CLK * !SE)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0.04");
        }
        fall_power (scalar) {
          values ("0.35");
        }
      }
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
      capacitance : 0.42;
      rise_capacitance : 0.42;
      fall_capacitance : 0.41;
      internal_power () {
        when : "(CLK * !ENA)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0.06");
        }
        fall_power (scalar) {
          values ("0.33");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.7;
      rise_capacitance : 0.7;
      fall_capacitance : 0.65;
      internal_power () {
        when : "(!ENA * !SE)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("-0.25");
        }
        fall_power (scalar) {
          values ("0.75");
        }
      }
      internal_power () {
        when : "(ENA * !SE)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("1.20");
        }
      }
      internal_power () {
        when : "(!ENA * SE)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("1.22");
        }
      }
      internal_power () {
        when : "(ENA * SE)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("1.24");
        }
      }
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      function : "CLK * IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        rise_transition (delay_template_2x2) {
          index_1 ("10, 30");
          index_2 ("1, 5");
          values ("10, 30", "14, 34");
        }
        fall_transition (delay_template_2x2) {
          index_1 ("10, 30");
          index_2 ("1, 5");
          values ("8, 24", "12, 28");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_2x2) {
          index_1 ("10, 30");
          index_2 ("1, 5");
          values ("1.0, 2.0", "1.4, 2.4");
        }
        fall_power (power_template_2x2) {
          index_1 ("10, 30");
          index_2 ("1, 5");
          values ("1.8, 2.8", "2.2, 3.2");
        }
      }
    }
  }
}
