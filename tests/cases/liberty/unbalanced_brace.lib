/* Pin A of the last cell is not closed */
library (small) {
  define (sim_opt, timing, string);
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.5;
  default_max_transition : 2;
  operating_conditions (typical) {
    process : 1;
    temperature : 27;
    voltage : 1.5;
  }
  lu_table_template (table_2) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.5");
  }
  cell (inv) {
    area : 1;
    pin (A) {
      direction : input;
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
