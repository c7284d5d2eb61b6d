# Cell benches
