# otter_ncl__th34w2_1 recipe for the schematic with A'X' + B'C'D' next to xb (tests/cases), the order before the fall history repair, kept as a routing case
cell = "otter_ncl__th34w2_1"
site = "otter7t2"

# (A+X)(B+C+D), and the dual A'X' + B'C'D'. MNPX and MNPA share one xb drain,
# which leaks less at NULL than a drain that spans the space column.
[lower]
nfet = ["MNPX", "MNPA", "MNPB", "MNPC", "-", "MNPD", "-"]
pfet = ["MPSX", "MPSA", "MPSB", "MPSC", "-", "MPSD", "-"]

# AX and BCD, the dual (B'+C'+D')(A'+X'), and the output inverter. Each gate
# column runs on through the lower half, and m2 and xb cross the VPWR rail on li1.
[upper]
nfet = ["MNSX", "MNSA", "MNSB", "MNSC", "-", "MNSD", "MNO"]
pfet = ["MPPX", "MPPA", "MPPB", "MPPC", "-", "MPPD", "MPO"]
