* otter_ncl__th34w2_1 in four networks (26 devices), kept as a placement case: it does not route in one row
.subckt otter_ncl__th34w2_1 A B C D VGND VNB VPB VPWR X
* set, A with one of B C D
MNSA xb A sa VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNSAB sa B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNSAC sa C VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNSAD sa D VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* set, B C D together
MNSB xb B sb VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNSC sb C sc VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNSD sc D VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* hold1
MNHX xb X h1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNHA h1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNHB h1 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNHC h1 C VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNHD h1 D VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* reset
MPRA xb A ra VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPRB ra B rb VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPRC rb C rc VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPRD rc D VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
* hold0, open while set is false: A low with one of B C D low, or B C D low
MPHX xb X h0 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHA h0 A pm VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHB pm B VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHC pm C VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHD pm D VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHSB h0 B pb VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHSC pb C pc VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHSD pc D VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
* output inverter
MNO X xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MPO X xb VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends otter_ncl__th34w2_1
