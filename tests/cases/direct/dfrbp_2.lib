/* dfrbp_2 cell file for the direct run's tests: the kit's when strings, made-up leakage values */
library (muvec_tt) {
  leakage_power_unit : "1nW";
  voltage_unit : "1V";
  cell ("sky130_fd_sc_hd__dfrbp_2") {
    ff ("IQ","IQ_N") { clear : "!RESET_B"; clocked_on : "CLK"; next_state : "D"; }
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("CLK") { direction : "input"; clock : "true"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("D") { direction : "input"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("Q") { direction : "output"; function : "IQ"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("Q_N") { direction : "output"; function : "IQ_N"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("RESET_B") { direction : "input"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    leakage_power () { when : "RESET_B&CLK&D&!Q&Q_N"; value : 0.0100; related_pg_pin : "VPWR"; }
    leakage_power () { when : "RESET_B&!CLK&!D&!Q&Q_N"; value : 0.0105; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!RESET_B&CLK&!D&!Q&Q_N"; value : 0.0110; related_pg_pin : "VPWR"; }
    leakage_power () { when : "RESET_B&CLK&!D&Q&!Q_N"; value : 0.0115; related_pg_pin : "VPWR"; }
    leakage_power () { when : "RESET_B&!CLK&D&Q&!Q_N"; value : 0.0120; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!RESET_B&CLK&D&!Q&Q_N"; value : 0.0125; related_pg_pin : "VPWR"; }
    leakage_power () { when : "RESET_B&!CLK&D&!Q&Q_N"; value : 0.0130; related_pg_pin : "VPWR"; }
    leakage_power () { when : "RESET_B&CLK&!D&!Q&Q_N"; value : 0.0135; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!RESET_B&!CLK&!D&!Q&Q_N"; value : 0.0140; related_pg_pin : "VPWR"; }
    leakage_power () { when : "RESET_B&CLK&D&Q&!Q_N"; value : 0.0145; related_pg_pin : "VPWR"; }
    leakage_power () { when : "RESET_B&!CLK&!D&Q&!Q_N"; value : 0.0150; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!RESET_B&!CLK&D&!Q&Q_N"; value : 0.0155; related_pg_pin : "VPWR"; }
  }
}
