import pytest

from rxlane.logged import run_logged


class OwnError(Exception):
    pass


def test_output_returned_and_logged(tmp_path):
    log = tmp_path / "tool.log"
    text = run_logged(["sh", "-c", "echo out; echo err >&2"], log, "probe", OwnError, {"PROBE": "1"})
    assert text == "out\n"
    assert log.read_text() == "out\nerr\n"


def test_environment_passed(tmp_path):
    assert run_logged(["sh", "-c", "echo $PROBE"], tmp_path / "tool.log", "probe", OwnError,
                      {"PROBE": "seen"}) == "seen\n"


def test_failure_raises_own_error(tmp_path):
    log = tmp_path / "tool.log"
    with pytest.raises(OwnError, match="probe failed with exit 3"):
        run_logged(["sh", "-c", "echo why; exit 3"], log, "probe", OwnError)
    assert log.read_text() == "why\n"


def test_missing_tool_raises_own_error(tmp_path):
    with pytest.raises(OwnError, match="probe:"):
        run_logged(["no-such-tool-here"], tmp_path / "tool.log", "probe", OwnError)
