* otter_ncl__th22_1 schematic at the base length, written for tests/test_study.py
.subckt otter_ncl__th22_1 A B VGND VNB VPB VPWR X
MNSA xb A sa VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNSB sa B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNHX xb X h1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNHA h1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNHB h1 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MPRA xb A ra VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPRB ra B VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHX xb X h0 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHA h0 A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHB h0 B VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MNO X xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MPO X xb VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends otter_ncl__th22_1
