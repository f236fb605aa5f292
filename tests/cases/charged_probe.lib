/* charged_probe.lib      DFFHQNx1 probe for the charge per state check */
/* Every group and edge has its own energy and every state its own
   leakage. cell_leakage_power and the output arc energy are far from
   any state value, so a stray weight on either shows. */
library (egwatt_charged_probe) {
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
  power_lut_template (passive_template_3) {
    variable_1 : input_transition_time;
    index_1 ("5, 20, 80");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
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
      when : "(!CLK * !D * QN)";
      value : 100;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * !QN)";
      value : 110;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * QN)";
      value : 121;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !QN)";
      value : 133;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * QN)";
      value : 146;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !QN)";
      value : 161;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * QN)";
      value : 177;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * !QN)";
      value : 195;
      related_pg_pin : VDD;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.47;
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.88, 1.1, 1.65");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("1.04, 1.3, 1.95");
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0"); }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("1.36, 1.7, 2.55");
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("1.52, 1.9, 2.85");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("1.84, 2.3, 3.45");
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("0"); }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("2.32, 2.9, 4.35");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.56;
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.088, 0.11, 0.165");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.104, 0.13, 0.195");
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.136, 0.17, 0.255");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.152, 0.19, 0.285");
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.184, 0.23, 0.345");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.232, 0.29, 0.435");
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.248, 0.31, 0.465");
        }
        fall_power (passive_template_3) {
          index_1 ("5, 20, 80");
          values ("0.296, 0.37, 0.555");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (scalar) { values ("60"); }
        rise_transition (scalar) { values ("30"); }
        cell_fall (scalar) { values ("55"); }
        fall_transition (scalar) { values ("25"); }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (scalar) { values ("40"); }
        fall_power (scalar) { values ("50"); }
      }
    }
  }
}
