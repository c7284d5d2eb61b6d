* otter_ncl__th22_1 in the form that signoff extract writes, a test case for tests/test_study.py
.subckt otter_ncl__th22_1 A B VGND VNB VPB VPWR X
X0 h1 B VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.0558 pd=0.67 as=0.108 ps=1.32 w=0.36 l=0.15
X1 h0 B VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.0558 pd=0.67 as=0.108 ps=1.32 w=0.36 l=0.15
X2 xb X h1 VNB sky130_fd_pr__special_nfet_01v8 ad=0.1386 pd=1.13 as=0.0558 ps=0.67 w=0.36 l=0.15
X3 ra B VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.0558 pd=0.67 as=0.108 ps=1.32 w=0.36 l=0.15
X4 VPWR xb X VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.108 pd=1.32 as=0.108 ps=1.32 w=0.36 l=0.15
X5 sa A xb VNB sky130_fd_pr__special_nfet_01v8 ad=0.0558 pd=0.67 as=0.1386 ps=1.13 w=0.36 l=0.15
X6 VPWR A h0 VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.108 pd=1.32 as=0.0558 ps=0.67 w=0.36 l=0.15
X7 VGND A h1 VNB sky130_fd_pr__special_nfet_01v8 ad=0.108 pd=1.32 as=0.0558 ps=0.67 w=0.36 l=0.15
X8 X xb VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.108 pd=1.32 as=0.108 ps=1.32 w=0.36 l=0.15
X9 sa B VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.0558 pd=0.67 as=0.108 ps=1.32 w=0.36 l=0.15
X10 xb A ra VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.1386 pd=1.13 as=0.0558 ps=0.67 w=0.36 l=0.15
X11 h0 X xb VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.0558 pd=0.67 as=0.1386 ps=1.13 w=0.36 l=0.15
Cw0 X VGND 1.2e-16
Cw1 xb VGND 2.0e-16
Cw2 X xb 2.7e-16
Cw3 A xb 2.6e-16
Cw4 B VNB 2.2e-16
Cw5 X VPWR 5e-17
.ends otter_ncl__th22_1
