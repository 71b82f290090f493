/* Made-up inverter for the OpenSTA tests, in ns and pF. Its numbers are invented. */
library (demo_timing) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 0.5;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions (demo) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : demo;
  lu_table_template (demo_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.005, 0.02, 0.08");
  }
  cell (demo_inv) {
    area : 1.0;
    pin (A) {
      direction : input;
      capacitance : 0.0125;
      rise_capacitance : 0.011;
      fall_capacitance : 0.014;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (demo_delay) {
          values ("0.029, 0.058, 0.167", \
                  "0.046, 0.079, 0.196", \
                  "0.093, 0.141, 0.268");
        }
        rise_transition (demo_delay) {
          values ("0.024, 0.073, 0.262", \
                  "0.039, 0.088, 0.287", \
                  "0.096, 0.152, 0.351");
        }
        cell_fall (demo_delay) {
          values ("0.021, 0.043, 0.118", \
                  "0.034, 0.061, 0.142", \
                  "0.071, 0.109, 0.207");
        }
        fall_transition (demo_delay) {
          values ("0.018, 0.052, 0.191", \
                  "0.031, 0.066, 0.213", \
                  "0.083, 0.121, 0.274");
        }
      }
    }
  }
}
