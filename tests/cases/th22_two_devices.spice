* two-input gate
.subckt otter_ncl__th22_1 A B VGND VNB
+ VPB VPWR X
X0 xb A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X1 X xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends otter_ncl__th22_1
