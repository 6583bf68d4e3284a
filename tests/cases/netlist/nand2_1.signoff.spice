* sky130_fd_sc_hd__nand2_1, extracted by Magic
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 a_113_47 A Y VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X2 a_113_47 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
Cw0 B VPB 3.907e-17
Cw1 A VGND 9.49e-18
Cw2 VGND Y 1.39e-16
Cw3 VGND a_113_47 2.01e-18
Cw4 VNB VPB 3.3898e-16
.ends sky130_fd_sc_hd__nand2_1
