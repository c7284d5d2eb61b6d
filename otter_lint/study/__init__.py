# Sizing and leakage study
