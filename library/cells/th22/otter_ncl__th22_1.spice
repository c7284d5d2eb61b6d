* otter_ncl__th22_1 schematic
* L 0.17 um on the nfets that are off at NULL and 0.15 um elsewhere, chosen by make study-leakage (doc/leakage.md)
.subckt otter_ncl__th22_1 A B VGND VNB VPB VPWR X
* set
MNSA xb A sa VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
MNSB sa B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
* hold1
MNHX xb X h1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
MNHA h1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
MNHB h1 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.17
* reset
MPRA xb A ra VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPRB ra B VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
* hold0
MPHX xb X h0 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHA h0 A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHB h0 B VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
* output inverter
MNO X xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MPO X xb VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends otter_ncl__th22_1
