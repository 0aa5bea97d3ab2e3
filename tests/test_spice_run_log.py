import os
import stat

import pytest

from orogate.kit import KitError
from orogate.spice import SpiceError, run_log


def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(folder)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitError):
        run_log("* empty\n.end\n", tmp_path / "run")


def test_extra_files_and_one_thread(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", fake_ngspice(tools, 'cat bitcell.inc; echo "threads $OMP_NUM_THREADS"\n')
                       + os.pathsep + os.environ["PATH"])
    log = run_log("* deck\n.end\n", tmp_path / "run", {"bitcell.inc": "* cell\n"})
    assert "* cell" in log
    assert "threads 1" in log
    assert "num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_error_line_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", fake_ngspice(tools, 'echo "Error: no such vector q"\n')
                       + os.pathsep + os.environ["PATH"])
    with pytest.raises(SpiceError):
        run_log("* deck\n.end\n", tmp_path / "run")


def test_exit_status_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", fake_ngspice(tools, "exit 1\n") + os.pathsep + os.environ["PATH"])
    with pytest.raises(SpiceError):
        run_log("* deck\n.end\n", tmp_path / "run")


def test_stderr_stays_beside_its_line(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    body = "echo first = 1\necho 'Note: gmin stepping' >&2\necho second = 2\n"
    monkeypatch.setenv("PATH", fake_ngspice(tools, body) + os.pathsep + os.environ["PATH"])
    log = run_log("* deck\n.end\n", tmp_path / "run")
    assert log.splitlines() == ["first = 1", "Note: gmin stepping", "second = 2"]
