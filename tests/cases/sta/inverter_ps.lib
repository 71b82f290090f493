/* inverter.lib in ps and fF, for the OpenSTA tests. Its numbers are invented. */
library (demo_timing_ps) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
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
  default_max_transition : 500;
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
    index_1 ("10, 100, 500");
    index_2 ("5, 20, 80");
  }
  cell (demo_inv) {
    area : 1.0;
    pin (A) {
      direction : input;
      capacitance : 12.5;
      rise_capacitance : 11;
      fall_capacitance : 14;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (demo_delay) {
          values ("29, 58, 167", \
                  "46, 79, 196", \
                  "93, 141, 268");
        }
        rise_transition (demo_delay) {
          values ("24, 73, 262", \
                  "39, 88, 287", \
                  "96, 152, 351");
        }
        cell_fall (demo_delay) {
          values ("21, 43, 118", \
                  "34, 61, 142", \
                  "71, 109, 207");
        }
        fall_transition (demo_delay) {
          values ("18, 52, 191", \
                  "31, 66, 213", \
                  "83, 121, 274");
        }
      }
    }
  }
}
