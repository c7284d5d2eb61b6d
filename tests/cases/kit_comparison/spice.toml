# gmin of the test cases
[spice]
options = "gmin=1e-18"
