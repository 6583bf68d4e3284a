/* sdfrtp_4 cell file for the direct run's tests, written by hand; its leakage values are made up */
library (muvec_tt) {
  leakage_power_unit : "1nW";
  voltage_unit : "1V";
  cell ("sky130_fd_sc_hd__sdfrtp_4") {
    ff ("IQ","IQ_N") { clear : "!RESET_B"; clocked_on : "CLK"; next_state : "(D&!SCE) | (SCD&SCE)"; }
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : "pwell"; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : "nwell"; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("CLK") { direction : "input"; clock : "true"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("D") { direction : "input"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("Q") { direction : "output"; function : "IQ"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("RESET_B") { direction : "input"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("SCD") { direction : "input"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("SCE") { direction : "input"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    leakage_power () { when : "!CLK&!D&!RESET_B&!SCD&!SCE&!Q"; value : 0.0120; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&!D&!RESET_B&!SCD&SCE&!Q"; value : 0.0121; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&!D&!RESET_B&SCD&!SCE&!Q"; value : 0.0122; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&!D&!RESET_B&SCD&SCE&!Q"; value : 0.0123; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&!D&RESET_B&!SCD&!SCE&!Q"; value : 0.0124; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&!D&RESET_B&!SCD&!SCE&Q"; value : 0.0095; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&!D&RESET_B&!SCD&SCE&!Q"; value : 0.0125; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&!D&RESET_B&!SCD&SCE&Q"; value : 0.0096; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&!D&RESET_B&SCD&!SCE&!Q"; value : 0.0126; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&!D&RESET_B&SCD&!SCE&Q"; value : 0.0097; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&!D&RESET_B&SCD&SCE&!Q"; value : 0.0127; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&!D&RESET_B&SCD&SCE&Q"; value : 0.0098; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&D&!RESET_B&!SCD&!SCE&!Q"; value : 0.0128; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&D&!RESET_B&!SCD&SCE&!Q"; value : 0.0129; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&D&!RESET_B&SCD&!SCE&!Q"; value : 0.0130; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&D&!RESET_B&SCD&SCE&!Q"; value : 0.0131; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&D&RESET_B&!SCD&!SCE&!Q"; value : 0.0132; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&D&RESET_B&!SCD&!SCE&Q"; value : 0.0099; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&D&RESET_B&!SCD&SCE&!Q"; value : 0.0133; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&D&RESET_B&!SCD&SCE&Q"; value : 0.0100; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&D&RESET_B&SCD&!SCE&!Q"; value : 0.0134; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&D&RESET_B&SCD&!SCE&Q"; value : 0.0101; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&D&RESET_B&SCD&SCE&!Q"; value : 0.0135; related_pg_pin : "VPWR"; }
    leakage_power () { when : "!CLK&D&RESET_B&SCD&SCE&Q"; value : 0.0102; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&!D&!RESET_B&!SCD&!SCE&!Q"; value : 0.0136; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&!D&!RESET_B&!SCD&SCE&!Q"; value : 0.0137; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&!D&!RESET_B&SCD&!SCE&!Q"; value : 0.0138; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&!D&!RESET_B&SCD&SCE&!Q"; value : 0.0139; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&!D&RESET_B&!SCD&!SCE&!Q"; value : 0.0140; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&!D&RESET_B&!SCD&!SCE&Q"; value : 0.0103; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&!D&RESET_B&!SCD&SCE&!Q"; value : 0.0141; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&!D&RESET_B&!SCD&SCE&Q"; value : 0.0104; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&!D&RESET_B&SCD&!SCE&!Q"; value : 0.0142; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&!D&RESET_B&SCD&!SCE&Q"; value : 0.0105; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&!D&RESET_B&SCD&SCE&!Q"; value : 0.0143; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&!D&RESET_B&SCD&SCE&Q"; value : 0.0106; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&D&!RESET_B&!SCD&!SCE&!Q"; value : 0.0144; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&D&!RESET_B&!SCD&SCE&!Q"; value : 0.0145; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&D&!RESET_B&SCD&!SCE&!Q"; value : 0.0146; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&D&!RESET_B&SCD&SCE&!Q"; value : 0.0147; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&D&RESET_B&!SCD&!SCE&!Q"; value : 0.0148; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&D&RESET_B&!SCD&!SCE&Q"; value : 0.0107; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&D&RESET_B&!SCD&SCE&!Q"; value : 0.0149; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&D&RESET_B&!SCD&SCE&Q"; value : 0.0108; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&D&RESET_B&SCD&!SCE&!Q"; value : 0.0150; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&D&RESET_B&SCD&!SCE&Q"; value : 0.0109; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&D&RESET_B&SCD&SCE&!Q"; value : 0.0151; related_pg_pin : "VPWR"; }
    leakage_power () { when : "CLK&D&RESET_B&SCD&SCE&Q"; value : 0.0110; related_pg_pin : "VPWR"; }
  }
}
