import subprocess
import sys

import pytest

sys.path.insert(0, "benches")
import boost_worst  # noqa: E402


def log(first, second):
    return f"bl_write0_min_v             =  {first}\nblb_write1_min_v            =  {second} at=  5.1e-08\n"


@pytest.mark.parametrize("first, second", [(-0.19, -0.13), (-0.13, -0.19)])
def test_shallow_kick_wins_in_either_order(first, second):
    assert boost_worst.worst(boost_worst.kicks(log(first, second))) == -0.13


@pytest.mark.parametrize("first, second", [(-0.30, -0.42), (-0.42, -0.30)])
def test_deep_kick_wins_in_either_order(first, second):
    assert boost_worst.worst(boost_worst.kicks(log(first, second))) == -0.42


def test_missing_kick_fails():
    with pytest.raises(ValueError):
        boost_worst.kicks("bl_write0_min_v = -0.2\n")


def test_garbled_kick_fails():
    with pytest.raises(ValueError):
        boost_worst.kicks(log("-0.2x", "-0.3"))


def test_script_prints_the_worst(tmp_path):
    (tmp_path / "run.log").write_text(log(-0.21, -0.36))
    done = subprocess.run([sys.executable, "benches/boost_worst.py", str(tmp_path)], capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "bl_min_v = -0.36"


def test_script_without_log_fails(tmp_path):
    done = subprocess.run([sys.executable, "benches/boost_worst.py", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
