library (muvec_tt) {
  leakage_power_unit : "1nW";
  voltage_unit : "1V";
  cell ("sky130_fd_sc_hd__inv_1") {
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("A") { direction : "input"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("Y") { direction : "output"; function : "!A"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    leakage_power () { when : "!A"; value : 0.0002049; related_pg_pin : "VPWR"; }
    leakage_power () { when : "A"; value : 0.002708; related_pg_pin : "VPWR"; }
  }
}
