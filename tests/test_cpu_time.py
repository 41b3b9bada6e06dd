import subprocess
import sys
import time

import pytest

from rxlane import cpu_time

BURN = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\n"


def test_child_cpu_is_counted_apart_from_python():
    clock = cpu_time.Clock()
    assert clock("child", subprocess.run, [sys.executable, "-c", BURN], check=True).returncode == 0
    step = clock.steps[0]
    assert step["children_s"] == pytest.approx(0.3, abs=0.15)
    assert step["python_s"] < 0.1
    assert step["wall_s"] >= step["children_s"] * 0.9


def test_waiting_costs_no_cpu():
    clock = cpu_time.Clock()
    clock("sleep", time.sleep, 0.2)
    assert clock.steps[0]["wall_s"] >= 0.2
    assert clock.steps[0]["children_s"] + clock.steps[0]["python_s"] < 0.05


def test_a_failing_step_raises():
    clock = cpu_time.Clock()
    with pytest.raises(subprocess.CalledProcessError):
        clock("fails", subprocess.run, [sys.executable, "-c", "raise SystemExit(3)"], check=True)
    assert clock.steps == []
