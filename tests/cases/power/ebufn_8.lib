/* Power check case: a cell group as muvec writes it, with made-up state values. */
library ("muvec_tt") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VNB", 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  cell ("sky130_fd_sc_hd__ebufn_8") {
    /* Written by tests/cases/power/make_cells.py, with made-up leakage values and capacitances */
    area : 21.2704;
    cell_leakage_power : 0.02295;
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0024;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0023;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("TE_B") {
      direction : "input";
      capacitance : 0.0061;
      rise_capacitance : 0.0062;
      fall_capacitance : 0.006;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Z") {
      direction : "output";
      function : "(A)";
      three_state : "(TE_B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    leakage_power () {
      when : "!A&!TE_B";
      value : 0.0213;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 0.0087;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!TE_B";
      value : 0.0466;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&TE_B";
      value : 0.0152;
      related_pg_pin : "VPWR";
    }
  }
}
