/* A timing group without related_pin */
library (timing) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.5;
  default_max_transition : 1500;
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.5;
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40, 160");
    index_2 ("0.5, 2, 8");
  }
  lu_table_template ("load_3") {
    variable_1 : "total_output_net_capacitance";
    index_1("1, 3, 9");
  }
  lu_table_template (hold_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  lu_table_template (waveform_2x2) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("10, 20");
    index_2 ("0, 1");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40, 160");
    index_2 ("0.5, 2, 8");
  }
  cell (nand2) {
    area : 2.5;
    pin (A) {
      direction : input;
      capacitance : 1.25;
      max_transition : 1400;
    }
    pin (B) {
      direction : input;
      capacitance : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 64;
      min_capacitance : 0.25;
      max_transition : 1200;
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1("12, 48, 190");
          index_2("0.6, 2.5, 9.5");
          values("21.5, 33.25, 71.0", \
            "27.75, 40.5, 80.125", \
            "44.0, 58.5, 101.75");
        }
        cell_fall (delay_3x3) {
          values ( \
            "17.5, 29.0, 66.25", \
            "23.0, 36.75, 75.5", \
            "39.25, 53.0, 96.5" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("12, 48, 190");
          index_2 ("0.6, 2.5, 9.5");
          values ("11.0, 24.5, 83.0", "15.5, 28.0, 86.25", "30.75, 41.0, 97.5");
        }
        fall_transition (scalar) {
          values ("9.5");
        }
      }
      timing () {
        timing_sense : negative_unate;
        when : "A";
        cell_rise (load_3) {
          values ("19.0, 26.5, 48.25");
        }
        cell_fall ("load_3") {
          index_1 ("2, 4, 12");
          values ("14.5, 22.0, 50.75");
        }
      }
    }
  }
  cell (buf) {
    area : 2;
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
}
