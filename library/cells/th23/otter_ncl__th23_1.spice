* otter_ncl__th23_1 schematic
.subckt otter_ncl__th23_1 A B C VGND VNB VPB VPWR X
* set, one series pair for each pair of inputs
MNSAB xb A sab VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNSBA sab B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNSBC xb B sbc VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNSCB sbc C VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNSCA xb C sca VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNSAC sca A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* hold1
MNHX xb X h1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNHA h1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNHB h1 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MNHC h1 C VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* reset
MPRA xb A ra VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPRB ra B rb VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPRC rb C VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
* hold0, open while two inputs are high
MPHX xb X h0 VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHAB h0 A pab VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHBA pab B VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHBC h0 B pbc VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHCB pbc C VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHCA h0 C pca VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
MPHAC pca A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
* output inverter
MNO X xb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MPO X xb VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends otter_ncl__th23_1
