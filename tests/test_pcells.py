# ============================================================================
# test_pcells.py    headless KLayout runs
# ============================================================================

import subprocess
import tempfile
from types import SimpleNamespace

import pytest

from venstrip.cells import pcells


@pytest.fixture
def seen(monkeypatch):
    calls = []

    def fake_run(command, env, **kwargs):
        calls.append(env["TMPDIR"])
        with open(f"{env['TMPDIR']}/probe", "w") as handle:
            handle.write("written")
        return SimpleNamespace(returncode=0, stdout="", stderr="")

    monkeypatch.setattr(pcells.shutil, "which", lambda name: "/usr/bin/klayout")
    monkeypatch.setattr(pcells.subprocess, "run", fake_run)
    return calls


# The kit's PCell library keeps a preprocessed module under the temp folder
# by a fixed name, so runs side by side must not share that folder.

def test_each_klayout_run_has_a_temp_folder_of_its_own(seen, tmp_path):
    pcells.run_klayout(tmp_path / "a.py")
    pcells.run_klayout(tmp_path / "b.py")
    first, second = seen
    assert first != second
    assert tempfile.gettempdir() not in (first, second)


def test_temp_folder_is_gone_after_the_run(seen, tmp_path):
    pcells.run_klayout(tmp_path / "a.py")
    assert not pcells.Path(seen[0]).exists()


def test_failed_run_still_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pcells.shutil, "which", lambda name: "/usr/bin/klayout")
    monkeypatch.setattr(pcells.subprocess, "run", lambda command, env, **kwargs:
                        SimpleNamespace(returncode=0, stdout="ERROR: no cell", stderr=""))
    with pytest.raises(RuntimeError, match="klayout failed"):
        pcells.run_klayout(tmp_path / "a.py")


def test_time_out_fails(monkeypatch, tmp_path):
    def slow(command, env, **kwargs):
        raise subprocess.TimeoutExpired(command, pcells.KLAYOUT_TIMEOUT)

    monkeypatch.setattr(pcells.shutil, "which", lambda name: "/usr/bin/klayout")
    monkeypatch.setattr(pcells.subprocess, "run", slow)
    with pytest.raises(RuntimeError, match="took over"):
        pcells.run_klayout(tmp_path / "a.py")
