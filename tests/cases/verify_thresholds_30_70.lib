/* A small Liberty written for piecegrid's tests (made-up numbers, never compared with anything): its rising
   slew thresholds are 30 and 70 %, not the kit's 20 and 80 %, so `piecegrid verify` must refuse it up front. */
library ("verify_thresholds") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_rise : 70;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  lu_table_template ("t2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("inv") {
    area : 1;
    pin ("A") { direction : input; capacitance : 0.002; }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise ("t2") { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.02, 0.5", "0.1, 0.6"); }
        cell_fall ("t2") { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.02, 0.4", "0.1, 0.5"); }
        rise_transition ("t2") { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.02, 0.9", "0.2, 1.0"); }
        fall_transition ("t2") { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.02, 0.7", "0.2, 0.8"); }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 2;
    pin ("A") { direction : input; capacitance : 0.002; }
    pin ("B") { direction : input; capacitance : 0.002; }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise ("t2") { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.03, 0.6", "0.1, 0.7"); }
        cell_fall ("t2") { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.03, 0.5", "0.1, 0.6"); }
        rise_transition ("t2") { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.03, 1.0", "0.2, 1.1"); }
        fall_transition ("t2") { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.03, 0.8", "0.2, 0.9"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise ("t2") { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.03, 0.6", "0.1, 0.7"); }
        cell_fall ("t2") { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.03, 0.5", "0.1, 0.6"); }
        rise_transition ("t2") { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.03, 1.0", "0.2, 1.1"); }
        fall_transition ("t2") { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.03, 0.8", "0.2, 0.9"); }
      }
    }
  }
}
