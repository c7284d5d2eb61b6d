* otter_ncl__th23_1 schematic
* L 0.17 um on the nfets that are off at NULL and 0.15 um elsewhere, chosen by make study-leakage (doc/leakage.md)
.subckt otter_ncl__th23_1 A B C VGND VNB VPB VPWR X
* pull-down (A+B)(C+X)
MNPC xb C n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
MNPX xb X n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
MNPA n1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
MNPB n1 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
* pull-down AB
MNSB xb B n2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
MNSA n2 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
* pull-down CX
MNSC xb C n3 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
MNSX n3 X VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
* pull-up (A'+B')
MPPA m1 A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPPB m1 B VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
* pull-up (A'B' + C'X')
MPSB pab B m1 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPSA m2 A pab VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPSC pcx C m1 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPSX m2 X pcx VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
* pull-up (C'+X')
MPPC xb C m2 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPPX xb X m2 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
* output inverter
MNO X xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MPO X xb VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends otter_ncl__th23_1
