* otter_ncl__fill_1 schematic
.subckt otter_ncl__fill_1 VGND VNB VPB VPWR
.ends otter_ncl__fill_1
