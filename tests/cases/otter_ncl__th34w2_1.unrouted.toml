# otter_ncl__th34w2_1 recipe for the four-network schematic in tests/cases: places, but does not route in the 2.38 um row (the cut across the break holds 9 nets)
cell = "otter_ncl__th34w2_1"
nfet = ["MNHX", "MNHA", "MNHB", "MNHC", "MNHD", "|", "MNSAB", "MNSA", "MNSB", "MNSC", "MNSD", "MNSAD", "MNSAC", "MNO"]
pfet = ["MPHX", "MPRA", "MPRB", "MPRC", "MPRD", "-", "MPHB", "MPHA", "MPHSB", "MPHSC", "MPHSD", "MPHD", "MPHC", "MPO"]
