/* The scan flip-flop test library with the next_state of both flip-flops left out. Its areas are made up. */
library (demo_scan) {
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
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1;
  default_max_transition : 1;
  operating_conditions (demo) {
    process : 1;
    temperature : 25;
    voltage : 1;
  }
  default_operating_conditions : demo;
  cell (demo_inv) {
    area : 1.0;
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (demo_buf) {
    area : 1.5;
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
  cell (demo_nand2) {
    area : 1.5;
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (B) {
      direction : input;
      capacitance : 1;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
  cell ("sky130_fd_sc_hd__ebufn_4") {
    area : 4.0;
    pin ("A") {
      direction : input;
      capacitance : 1;
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 1;
    }
    pin ("Z") {
      direction : output;
      function : "A";
      three_state : "TE_B";
    }
  }
  cell ("sg13g2_ebufn_2") {
    area : 4.0;
    pin ("A") {
      direction : input;
      capacitance : 1;
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 1;
    }
    pin ("Z") {
      direction : output;
      function : "A";
      three_state : "TE_B";
    }
  }
  cell ("sky130_fd_sc_hd__sdfxtp_1") {
    area : 26.0;
    ff ("IQ","IQN") {
      clocked_on : "CLK";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 1;
    }
    pin ("D") {
      direction : input;
      capacitance : 1;
    }
    pin ("SCD") {
      direction : input;
      capacitance : 1;
    }
    pin ("SCE") {
      direction : input;
      capacitance : 1;
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
    }
  }
  cell ("sg13g2_sdfbbp_1") {
    area : 62.0;
    ff ("IQ","IQN") {
      clocked_on : "CLK";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
    }
    pin ("CLK") {
      direction : input;
      capacitance : 1;
    }
    pin ("D") {
      direction : input;
      capacitance : 1;
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 1;
    }
    pin ("SCD") {
      direction : input;
      capacitance : 1;
    }
    pin ("SCE") {
      direction : input;
      capacitance : 1;
    }
    pin ("SET_B") {
      direction : input;
      capacitance : 1;
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
    }
    pin ("Q_N") {
      direction : output;
      function : "IQN";
    }
  }
}
