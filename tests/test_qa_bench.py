# QA check benchmark tests

from otter_lint.qa import bench


def test_bench_times_every_check_on_the_kit(capsys):
    assert bench.main([]) == 0
    line = capsys.readouterr().out.strip().splitlines()[-1]
    print(line)
    assert line.startswith("bench: sky130_fd_sc_hd, 437 cells: load ")
    assert all(f"{check} " in line for check in ("grid", "wells", "pin_access")) and " s CPU; findings grid " in line


def test_unknown_library_fails(capsys):
    assert bench.main(["--library", "nokit_library"]) == 1
    assert "bench: FAILED: library 'nokit_library' is not otter_ncl" in capsys.readouterr().out
