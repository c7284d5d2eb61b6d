# Cell benches

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
OUTPUT = "X"


class PortError(ValueError):
    pass


def check_ports(cell, ports, inputs):
    """The netlist's ports must be the gate's inputs, the four supplies and X."""
    wanted = sorted(list(inputs) + list(SUPPLIES) + [OUTPUT])
    if sorted(port.upper() for port in ports) != wanted:
        raise PortError(f"{cell} has ports {' '.join(ports)}, the bench expects {' '.join(wanted)}")


def print_failure(bench, cell, error):
    # Keep "=" out, since signoff reads every name = value
    print(f"{bench} {cell}: FAILED: {str(error).replace('=', ' is ')}", flush=True)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
