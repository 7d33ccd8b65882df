import os
import subprocess
import sys
from pathlib import Path

import pytest

from irlpi.errors import IrlpiError
from irlpi.spice.runner import Engine
from irlpi.spice.workfolder import hold_work_folder

FAKE = Path(__file__).parent / "cases" / "engine" / "ngspice"
HOLDER = """
import sys
from irlpi.spice.workfolder import hold_work_folder
hold_work_folder(sys.argv[1])
print("held", flush=True)
sys.stdin.read()
"""


def test_a_second_process_is_refused_until_the_first_ends(tmp_path):
    work = tmp_path / "work"
    osdi = tmp_path / "bsimcmg.osdi"
    osdi.write_text("fake")
    holder = subprocess.Popen([sys.executable, "-c", HOLDER, str(work), "char-holder"],
                              stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline() == "held\n"
        with pytest.raises(IrlpiError) as refused:
            hold_work_folder(work)
        message = str(refused.value)
        assert str(work) in message and str(holder.pid) in message
        assert "char-holder" in message and "--work" in message
        with pytest.raises(IrlpiError, match=str(holder.pid)):
            Engine(work, osdi, jobs=1, program=str(FAKE), progress=False)
    finally:
        holder.communicate("", timeout=10)

    assert hold_work_folder(work) == work.resolve()
    assert (work / "lock").read_text().split("\n")[0] == str(os.getpid())


def test_one_process_holds_a_folder_under_any_spelling(tmp_path):
    work = tmp_path / "work"
    assert hold_work_folder(work) == work.resolve()
    assert hold_work_folder(tmp_path / "other" / ".." / "work") == work.resolve()
    (tmp_path / "link").symlink_to(work)
    assert hold_work_folder(tmp_path / "link") == work.resolve()


def test_work_folder_that_cannot_be_made_fails_naming_it(tmp_path):
    (tmp_path / "plain").write_text("a file, not a folder")
    with pytest.raises(IrlpiError, match="cannot make the lock of work folder .*plain/work"):
        hold_work_folder(tmp_path / "plain" / "work")


def test_runs_of_the_same_second_get_their_own_names(tmp_path, monkeypatch):
    import datetime

    from irlpi.spice import workfolder

    class Frozen(datetime.datetime):
        @classmethod
        def now(cls, tz=None):
            return datetime.datetime(2026, 12, 21, 7, 54, 9, tzinfo=tz)

    monkeypatch.setattr(workfolder.datetime, "datetime", Frozen)
    names = [workfolder.new_run_name(tmp_path, "sweep-tt") for _ in range(3)]
    assert names == ["sweep-tt-20261221T075409Z", "sweep-tt-20261221T075409Z-2", "sweep-tt-20261221T075409Z-3"]
    assert workfolder.new_run_name(tmp_path, "bus-tt") == "bus-tt-20261221T075409Z"
