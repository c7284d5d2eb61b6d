# otter_ncl__th34w2_1 two-row recipe whose upper rows each begin and end on one node (n3 and pb), kept as a placement case on the schematic with A'X' + B'C'D' next to xb
cell = "otter_ncl__th34w2_1"
site = "otter7t2"

# (A+X)(B+C+D) and its dual, with the output inverter
[lower]
nfet = ["MNPC", "MNPD", "MNPX", "MNPA", "-", "MNPB", "MNO"]
pfet = ["MPPC", "MPPD", "MPPX", "MPPA", "-", "MPPB", "MPO"]

# AX and BCD, and their dual. Each gate column runs on through the lower half,
# and the space column is where xb crosses the VPWR rail on li1.
[upper]
nfet = ["MNSC", "MNSD", "MNSX", "MNSA", "-", "MNSB"]
pfet = ["MPSC", "MPSD", "MPSX", "MPSA", "-", "MPSB"]
