* otter_ncl__th34w2_1 as extracted with 0.17 um nfets, a case for the hold bench
* With one .op and a .nodeset a state, ngspice needed gmin stepping at tt 25 C and settled 7 held states from X0 at X1
* otter_ncl__th34w2_1, extracted by Magic
.subckt otter_ncl__th34w2_1 A B C D VGND VNB VPB VPWR X
X0 VPWR B m1 VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.0558 pd=0.67 as=0.0558 ps=0.67 w=0.36 l=0.15
X1 xb A pa VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.0558 pd=0.67 as=0.1386 ps=1.13 w=0.36 l=0.15
X2 pb B xb VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.0558 pd=0.67 as=0.0558 ps=0.67 w=0.36 l=0.15
X3 VGND D n4 VNB sky130_fd_pr__special_nfet_01v8 ad=0.054 pd=0.66 as=0.0522 ps=0.65 w=0.36 l=0.17
X4 m1 C VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.0558 pd=0.67 as=0.0558 ps=0.67 w=0.36 l=0.15
X5 m2 X m1 VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.1386 pd=1.13 as=0.108 ps=1.32 w=0.36 l=0.15
X6 pc C pb VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.0558 pd=0.67 as=0.0558 ps=0.67 w=0.36 l=0.15
X7 VGND B n1 VNB sky130_fd_pr__special_nfet_01v8 ad=0.0522 pd=0.65 as=0.0522 ps=0.65 w=0.36 l=0.17
X8 pa X m2 VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.1386 pd=1.13 as=0.108 ps=1.32 w=0.36 l=0.15
X9 xb A n2 VNB sky130_fd_pr__special_nfet_01v8 ad=0.0522 pd=0.65 as=0.135 ps=1.11 w=0.36 l=0.17
X10 n3 B xb VNB sky130_fd_pr__special_nfet_01v8 ad=0.0522 pd=0.65 as=0.0522 ps=0.65 w=0.36 l=0.17
X11 VPWR D m1 VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.0558 pd=0.67 as=0.0558 ps=0.67 w=0.36 l=0.15
X12 m2 D pc VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.108 pd=1.32 as=0.0558 ps=0.67 w=0.36 l=0.15
X13 X xb VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.108 pd=1.32 as=0.054 ps=0.66 w=0.36 l=0.15
X14 xb X n1 VNB sky130_fd_pr__special_nfet_01v8 ad=0.135 pd=1.11 as=0.1044 ps=1.3 w=0.36 l=0.17
X15 n1 A xb VNB sky130_fd_pr__special_nfet_01v8 ad=0.0522 pd=0.65 as=0.135 ps=1.11 w=0.36 l=0.17
X16 n1 C VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.0522 pd=0.65 as=0.0522 ps=0.65 w=0.36 l=0.17
X17 VGND D n1 VNB sky130_fd_pr__special_nfet_01v8 ad=0.1044 pd=1.3 as=0.0522 ps=0.65 w=0.36 l=0.17
X18 n2 X VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.135 pd=1.11 as=0.1044 ps=1.3 w=0.36 l=0.17
X19 n4 C n3 VNB sky130_fd_pr__special_nfet_01v8 ad=0.0522 pd=0.65 as=0.0522 ps=0.65 w=0.36 l=0.17
X20 X xb VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.108 pd=1.32 as=0.0558 ps=0.67 w=0.36 l=0.15
X21 m1 A m2 VPB sky130_fd_pr__special_pfet_01v8_hvt ad=0.0558 pd=0.67 as=0.1386 ps=1.13 w=0.36 l=0.15
Cw0 A B 1.9824e-16
Cw1 A C 1.541e-17
Cw2 A VGND 5.49e-18
Cw3 A VGND 5.71e-18
Cw4 A VNB 1.6026e-16
Cw5 A VPB 1.2952e-16
Cw6 A VPWR 9.52e-18
Cw7 A X 9.812e-17
Cw8 A m1 6.57e-18
Cw9 A m2 4.72e-18
Cw10 A n1 1.278e-17
Cw11 A xb 1.1819e-16
Cw12 B C 1.9917e-16
Cw13 B D 2.003e-17
Cw14 B VGND 3.11e-18
Cw15 B VGND 9.15e-18
Cw16 B VNB 1.1523e-16
Cw17 B VPB 1.2727e-16
Cw18 B VPWR 1.731e-17
Cw19 B m1 8.24e-18
Cw20 B m2 1.315e-17
Cw21 B n1 1.161e-17
Cw22 B xb 7.156e-17
Cw23 C D 1.9917e-16
Cw24 C VGND 6.88e-18
Cw25 C VGND 1.044e-17
Cw26 C VNB 1.4634e-16
Cw27 C VPB 1.0168e-16
Cw28 C VPWR 1.924e-17
Cw29 C X 5.11e-18
Cw30 C m1 9.37e-18
Cw31 C m2 2.558e-17
Cw32 C n1 1.365e-17
Cw33 C xb 4.932e-17
Cw34 D VGND 8.66e-18
Cw35 D VGND 1.455e-17
Cw36 D VNB 1.6326e-16
Cw37 D VPB 1.5108e-16
Cw38 D VPWR 2.696e-17
Cw39 D X 1.638e-17
Cw40 D m1 4.49e-18
Cw41 D m2 3.148e-17
Cw42 D n1 4.71e-18
Cw43 D xb 1.2244e-16
Cw44 VGND VNB 3.3273e-16
Cw45 VGND VNB 3.3481e-16
Cw46 VGND VPB 1.009e-17
Cw47 VGND VPB 1.32e-17
Cw48 VGND VPWR 1.316e-17
Cw49 VGND VPWR 3.238e-17
Cw50 VGND X 5.7e-18
Cw51 VGND X 3.5992e-16
Cw52 VGND m1 2.702e-17
Cw53 VGND m2 8.43e-18
Cw54 VGND n1 3.5631e-16
Cw55 VGND n2 5.49e-18
Cw56 VGND n3 2.93e-18
Cw57 VGND n4 3.92e-18
Cw58 VGND xb 1.558e-17
Cw59 VGND xb 4.752e-17
Cw60 VNB VPB 1.29091e-15
Cw61 VNB VPWR 6.56e-17
Cw62 VNB X 4.4557e-16
Cw63 VNB m1 3.061e-17
Cw64 VNB m2 6.505e-17
Cw65 VNB n1 6.49e-17
Cw66 VNB xb 2.8131e-16
Cw67 VPB VPWR 9.307e-17
Cw68 VPB X 2.034e-16
Cw69 VPB m1 3.5e-17
Cw70 VPB m2 6.213e-17
Cw71 VPB n1 1.477e-17
Cw72 VPB xb 1.5641e-16
Cw73 VPWR X 6.686e-17
Cw74 VPWR m1 3.5739e-16
Cw75 VPWR m2 2.8941e-16
Cw76 VPWR n1 2.272e-17
Cw77 VPWR pa 1.15e-18
Cw78 VPWR xb 8.569e-17
Cw79 X m1 1.464e-17
Cw80 X m2 4.224e-17
Cw81 X n1 1.354e-17
Cw82 X n2 1.569e-17
Cw83 X n3 2.95e-18
Cw84 X n4 2.95e-18
Cw85 X xb 3.156e-16
Cw86 m1 m2 5.272e-17
Cw87 m1 n2 1.06e-18
Cw88 m1 xb 1.7222e-16
Cw89 m2 n1 6.098e-17
Cw90 m2 pa 1.099e-17
Cw91 m2 pb 6.11e-18
Cw92 m2 pc 5.95e-18
Cw93 m2 xb 1.4678e-16
Cw94 n1 xb 7.312e-17
Cw95 n3 xb 2.97e-18
Cw96 n4 xb 2.14e-18
Cw97 pa xb 1.038e-17
.ends otter_ncl__th34w2_1
