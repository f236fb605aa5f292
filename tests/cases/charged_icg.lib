/* charged_icg.lib      ICGx1 probe for the charge per state check */
/* Every group and edge has its own energy and every state its own
   leakage. cell_leakage_power is far from any state value, so a stray
   weight on it shows. */
library (egwatt_charged_icg) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  time_unit : "1ps";
  voltage_unit : "1V";
  pulling_resistance_unit : "1kohm";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  lu_table_template (delay_template_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 80");
    index_2 ("0.72, 1.44");
  }
  power_lut_template (power_template_3x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 80");
    index_2 ("0.72, 1.44");
  }
  power_lut_template (passive_template_3) {
    variable_1 : input_transition_time;
    index_1 ("5, 20, 80");
  }
  cell (ICGx1_ASAP7_75t_R) {
    clock_gating_integrated_cell : latch_posedge_precontrol;
    area : 0.2916;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    cell_leakage_power : 900;
    leakage_power () {
      when : "(!ENA * !SE * !CLK * !GCLK)";
      value : 100;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!ENA * SE * !CLK * !GCLK)";
      value : 112;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(ENA * !SE * !CLK * !GCLK)";
      value : 122;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(ENA * SE * !CLK * !GCLK)";
      value : 135;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!ENA * !SE * CLK * !GCLK)";
      value : 147;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!ENA * !SE * CLK * GCLK)";
      value : 157;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!ENA * SE * CLK * !GCLK)";
      value : 170;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!ENA * SE * CLK * GCLK)";
      value : 182;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(ENA * !SE * CLK * !GCLK)";
      value : 192;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(ENA * !SE * CLK * GCLK)";
      value : 205;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(ENA * SE * CLK * !GCLK)";
      value : 217;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(ENA * SE * CLK * GCLK)";
      value : 227;
      related_pg_pin : VDD;
    }
    latch (IQ,IQN) {
      enable : "!CLK";
      data_in : "ENA + SE";
    }
    pin (ENA) {
      direction : input;
      clock_gate_enable_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.61;
      internal_power () {
        when : "(!SE * !CLK)";
        related_pg_pin : VDD;
        rise_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.584, 0.73, 1.095");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.704, 0.88, 1.32");
        }
      }
      internal_power () {
        when : "(!SE * CLK)";
        related_pg_pin : VDD;
        rise_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.032, 0.04, 0.06");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("1.36, 1.43, 1.605");
        }
      }
      internal_power () {
        when : "(SE * !CLK)";
        related_pg_pin : VDD;
        rise_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.168, 0.21, 0.315");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.184, 0.23, 0.345");
        }
      }
      internal_power () {
        when : "(SE * CLK)";
        related_pg_pin : VDD;
        rise_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.04, 0.05, 0.075");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.048, 0.06, 0.09");
        }
      }
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.58;
      internal_power () {
        when : "(!ENA * !CLK)";
        related_pg_pin : VDD;
        rise_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.6, 0.75, 1.125");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.696, 0.87, 1.305");
        }
      }
      internal_power () {
        when : "(!ENA * CLK)";
        related_pg_pin : VDD;
        rise_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.024, 0.03, 0.045");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("1.376, 1.45, 1.635");
        }
      }
      internal_power () {
        when : "(ENA * !CLK)";
        related_pg_pin : VDD;
        rise_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.176, 0.22, 0.33");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.192, 0.24, 0.36");
        }
      }
      internal_power () {
        when : "(ENA * CLK)";
        related_pg_pin : VDD;
        rise_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.056, 0.07, 0.105");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.064, 0.08, 0.12");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.52;
      internal_power () {
        when : "(!ENA * !SE)";
        related_pg_pin : VDD;
        rise_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("-0.208, -0.26, -0.39");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.504, 0.63, 0.945");
        }
      }
      internal_power () {
        when : "(!ENA * SE)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("1.048, 1.31, 1.965");
        }
      }
      internal_power () {
        when : "(ENA * !SE)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("1.024, 1.28, 1.92");
        }
      }
      internal_power () {
        when : "(ENA * SE)";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("1.064, 1.33, 1.995");
        }
      }
    }
    pin (GCLK) {
      direction : output;
      function : "(CLK * IQ)";
      clock_gate_out_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 1.44;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) { values ("30"); }
        rise_transition (scalar) { values ("15"); }
        cell_fall (scalar) { values ("28"); }
        fall_transition (scalar) { values ("12"); }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_3x2) {
          index_1 ("5, 20, 80");
          index_2 ("0.72, 1.44");
          values ("0.04, 0.045", "0.05, 0.055", "0.075, 0.08");
        }
        fall_power (power_template_3x2) {
          index_1 ("5, 20, 80");
          index_2 ("0.72, 1.44");
          values ("-0.184, -0.174", "-0.23, -0.22", "-0.345, -0.335");
        }
      }
    }
  }
}
