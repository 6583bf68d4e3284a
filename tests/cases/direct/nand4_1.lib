library (muvec_tt) {
  leakage_power_unit : "1nW";
  voltage_unit : "1V";
  cell ("sky130_fd_sc_hd__nand4_1") {
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("A") { direction : "input"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("B") { direction : "input"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("C") { direction : "input"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("D") { direction : "input"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("Y") { direction : "output"; function : "!A | !B | !C | !D"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    leakage_power () { when : "!A&!B&!C&!D"; value : 7.747e-06; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!A&!B&!C&D"; value : 1.01e-05; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!A&!B&C&!D"; value : 1.033e-05; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!A&!B&C&D"; value : 1.796e-05; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!A&B&!C&!D"; value : 1.088e-05; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!A&B&!C&D"; value : 1.85e-05; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!A&B&C&!D"; value : 1.918e-05; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!A&B&C&D"; value : 0.000205; related_pg_pin : "VPWR"; }
    leakage_power () { when : "A&!B&!C&!D"; value : 1.079e-05; related_pg_pin : "VPWR"; }
    leakage_power () { when : "A&!B&!C&D"; value : 1.82e-05; related_pg_pin : "VPWR"; }
    leakage_power () { when : "A&!B&C&!D"; value : 1.881e-05; related_pg_pin : "VPWR"; }
    leakage_power () { when : "A&!B&C&D"; value : 0.0001574; related_pg_pin : "VPWR"; }
    leakage_power () { when : "A&B&!C&!D"; value : 1.888e-05; related_pg_pin : "VPWR"; }
    leakage_power () { when : "A&B&!C&D"; value : 0.0001527; related_pg_pin : "VPWR"; }
    leakage_power () { when : "A&B&C&!D"; value : 0.0001511; related_pg_pin : "VPWR"; }
    leakage_power () { when : "A&B&C&D"; value : 0.01083; related_pg_pin : "VPWR"; }
  }
}
