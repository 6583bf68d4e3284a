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
  cell ("sky130_fd_sc_hd__sdfrtp_4") {
    /* Written by tests/cases/power/make_cells.py, with made-up leakage values and capacitances */
    area : 31.28;
    cell_leakage_power : 0.0335;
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
    ff ("IQ", "IQ_N") {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "(D&!SCE) | (SCD&SCE)";
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.0018;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0017;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0017;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0016;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("RESET_B") {
      direction : "input";
      capacitance : 0.0033;
      rise_capacitance : 0.0034;
      fall_capacitance : 0.0032;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCD") {
      direction : "input";
      capacitance : 0.0019;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0018;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCE") {
      direction : "input";
      capacitance : 0.0035;
      rise_capacitance : 0.0036;
      fall_capacitance : 0.0034;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    test_cell () {
      ff ("IQ", "IQ_N") {
        clear : "!RESET_B";
        clocked_on : "CLK";
        next_state : "D";
      }
      pin ("CLK") {
        direction : "input";
      }
      pin ("D") {
        direction : "input";
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        signal_type : "test_scan_out";
      }
      pin ("RESET_B") {
        direction : "input";
      }
      pin ("SCD") {
        direction : "input";
        signal_type : "test_scan_in";
      }
      pin ("SCE") {
        direction : "input";
        signal_type : "test_scan_enable";
      }
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&!Q";
      value : 0.01;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&SCE&!Q";
      value : 0.039;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&!SCE&!Q";
      value : 0.02;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&SCE&!Q";
      value : 0.049;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&!Q";
      value : 0.03;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&Q";
      value : 0.011;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&!Q";
      value : 0.04;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&Q";
      value : 0.021;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&!SCE&!Q";
      value : 0.05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&!SCE&Q";
      value : 0.031;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&!Q";
      value : 0.012;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&Q";
      value : 0.041;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&!SCE&!Q";
      value : 0.022;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&SCE&!Q";
      value : 0.051;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&!SCE&!Q";
      value : 0.032;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&SCE&!Q";
      value : 0.013;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&!Q";
      value : 0.042;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&Q";
      value : 0.023;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&SCE&!Q";
      value : 0.052;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&SCE&Q";
      value : 0.033;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&!SCE&!Q";
      value : 0.014;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&!SCE&Q";
      value : 0.043;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&SCE&!Q";
      value : 0.024;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&SCE&Q";
      value : 0.053;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&!SCE&!Q";
      value : 0.034;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&SCE&!Q";
      value : 0.015;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&!SCE&!Q";
      value : 0.044;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&SCE&!Q";
      value : 0.025;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&!Q";
      value : 0.054;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&Q";
      value : 0.035;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&SCE&!Q";
      value : 0.016;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&SCE&Q";
      value : 0.045;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&!SCE&!Q";
      value : 0.026;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&!SCE&Q";
      value : 0.055;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&SCE&!Q";
      value : 0.036;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&SCE&Q";
      value : 0.017;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&!SCE&!Q";
      value : 0.046;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&SCE&!Q";
      value : 0.027;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&!SCE&!Q";
      value : 0.056;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&SCE&!Q";
      value : 0.037;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&!Q";
      value : 0.018;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&Q";
      value : 0.047;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&SCE&!Q";
      value : 0.028;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&SCE&Q";
      value : 0.057;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&!SCE&!Q";
      value : 0.038;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&!SCE&Q";
      value : 0.019;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&SCE&!Q";
      value : 0.048;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&SCE&Q";
      value : 0.029;
      related_pg_pin : "VPWR";
    }
  }
}
