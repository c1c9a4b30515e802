import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plot_loop  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_load_known_file():
    cycles = plot_loop.load_cycles(CASES / "loop_cycles_short.txt")
    assert list(cycles["vpw_v"]) == [0.0, 0.012, 0.024]
    assert cycles["vnw_drop_v"][2] == pytest.approx(0.020)
    assert cycles["lock_v"][2] == pytest.approx(1.8)


def test_replica_error_sign_and_scale():
    cycles = plot_loop.load_cycles(CASES / "loop_cycles_short.txt")
    error = plot_loop.replica_error_pct(cycles)
    # 0.4 ns late on a 5 ns target is 8% late; 0.1 ns early is -2%
    assert error[0] == pytest.approx(8.0)
    assert error[2] == pytest.approx(-2.0)


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        plot_loop.load_cycles(CASES / "loop_cycles_garbled.txt")


def test_missing_file_fails():
    with pytest.raises(OSError):
        plot_loop.load_cycles(CASES / "no_such_file.txt")


def test_missing_or_bad_target_fails():
    with pytest.raises(ValueError):
        plot_loop.load_cycles(CASES / "loop_cycles_no_target.txt")
    with pytest.raises(ValueError):
        plot_loop.load_cycles(CASES / "loop_cycles_zero_target.txt")
