* otter_ncl__th34w2_1 schematic
* L 0.17 um on the nfets that are off at NULL (0.16 um on MNSD, within the tie) and 0.15 um elsewhere, chosen by make study-leakage (doc/leakage.md)
.subckt otter_ncl__th34w2_1 A B C D VGND VNB VPB VPWR X
* pull-down (A+X)(B+C+D)
MNPX xb X n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
MNPA xb A n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
MNPB n1 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
MNPC n1 C VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
MNPD n1 D VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
* pull-down AX
MNSA xb A n2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
MNSX n2 X VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
* pull-down BCD
MNSB xb B n3 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
MNSC n3 C n4 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
MNSD n4 D VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.16
* pull-up from VPWR: (B'+C'+D'), then (A'X' + B'C'D'), then (A'+X') next to xb, so that
* no pull-up node hangs on xb while A, the weighted input, is the last one high
* pull-up (B'+C'+D')
MPPB m1 B VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPPC m1 C VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPPD m1 D VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
* pull-up (A'X' + B'C'D')
MPSX m2 X pa VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPSA pa A m1 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPSB m2 B pb VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPSC pb C pc VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPSD pc D m1 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
* pull-up (A'+X')
MPPX xb X m2 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPPA xb A m2 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
* output inverter
MNO X xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MPO X xb VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends otter_ncl__th34w2_1
