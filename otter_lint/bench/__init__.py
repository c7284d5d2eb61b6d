# Cell benches


def print_failure(bench, cell, error):
    # Keep "=" out, since signoff reads every name = value
    print(f"{bench} {cell}: FAILED: {str(error).replace('=', ' is ')}", flush=True)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
