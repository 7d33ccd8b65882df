import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from irlpi.spice.runner import Engine, Point, Sweep

FAKE = Path(__file__).parent / "cases" / "engine" / "ngspice"
# one fast point, two slow chunks that sleep far longer than the test, and two chunks that wait
RUN = """
import sys
from irlpi.spice.runner import Engine, Point, Sweep, Terminated, end_runs_on_sigterm
work, osdi, program, stubborn = sys.argv[1:5]
engine = Engine(work, osdi, jobs=2, program=program, progress=False)
block = "* fake sleep 120\\n* fake figure tout = 2e-11"
fast = Sweep("fast", "* fast\\n", [Point(1, "* fake figure tout = 1e-11", ("tout",))])
slow = Sweep("slow", "* slow\\n" + stubborn, [Point(value, block, ("tout",)) for value in range(4)])
waiting = Sweep("waiting", "* waiting\\n", [Point(value, block, ("tout",)) for value in range(2)])
end_runs_on_sigterm()
try:
    engine.run([fast, slow, waiting])
except KeyboardInterrupt:
    sys.exit(130)
except Terminated:
    sys.exit(143)
"""


def default_interrupts():
    # a background job of a non-interactive shell starts with SIGINT ignored, and Python keeps
    # that; the child gets the default back so that it sees Ctrl-C as a terminal user's irlpi would
    signal.signal(signal.SIGINT, signal.SIG_DFL)


@pytest.fixture(params=["inherited", "ignored"], ids=["parent as started", "parent ignores SIGINT"])
def parent_interrupts(request):
    if request.param == "inherited":
        yield
        return
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        yield
    finally:
        signal.signal(signal.SIGINT, previous)


def ignores_interrupts(pid):
    with open(f"/proc/{pid}/status") as stream:
        mask = next(line.split()[1] for line in stream if line.startswith("SigIgn:"))
    return bool(int(mask, 16) & 1 << (signal.SIGINT - 1))


def fast_sweep():
    return Sweep("fast", "* fast\n", [Point(1, "* fake figure tout = 1e-11", ("tout",))])


def alive(pid):
    try:
        with open(f"/proc/{pid}/stat") as stream:
            state = stream.read().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


def wait_for(condition, seconds):
    deadline = time.monotonic() + seconds
    while not condition():
        assert time.monotonic() < deadline, "the run never reached the state to interrupt"
        time.sleep(0.05)


@pytest.mark.parametrize("stubborn, interrupts", [("", 1), ("* fake stubborn\n", 2)],
                         ids=["one Ctrl-C", "two Ctrl-C and SIGTERM ignored"])
def test_ctrl_c_ends_every_run_and_keeps_finished_points(tmp_path, stubborn, interrupts, parent_interrupts):
    work = tmp_path / "work"
    osdi = tmp_path / "bsimcmg.osdi"
    osdi.write_text("fake")
    pids = tmp_path / "pids"
    environment = dict(os.environ, FAKE_NGSPICE_PIDS=str(pids))
    run = subprocess.Popen([sys.executable, "-c", RUN, str(work), str(osdi), str(FAKE), stubborn],
                           env=environment, stderr=subprocess.PIPE, text=True,
                           preexec_fn=default_interrupts)
    try:
        assert not ignores_interrupts(run.pid)
        # the fast point is cached and both slow chunks are running
        wait_for(lambda: pids.is_file() and len(pids.read_text().split()) == 3
                 and list((work / "cache").glob("*/*.json")), 20)
        started = time.monotonic()
        for count in range(interrupts):
            if count:
                time.sleep(0.2)
            run.send_signal(signal.SIGINT)
        _, errors = run.communicate(timeout=30)
        elapsed = time.monotonic() - started
    finally:
        if run.poll() is None:
            run.kill()
    print(f"SIGINT to exit: {elapsed:.2f} s")

    assert run.returncode == 130, errors
    assert elapsed < 5
    assert len(pids.read_text().split()) == 3
    assert not [pid for pid in pids.read_text().split() if alive(int(pid))]
    assert len(list((work / "cache").glob("*/*.json"))) == 1
    assert not (work / "failed").exists()

    engine = Engine(work, osdi, jobs=1, program=str(FAKE), progress=False)
    sweep = fast_sweep()
    engine.run([sweep])
    assert engine.cached == 1 and engine.runs == 0
    assert sweep.results[0] == {"tout": 1e-11}


@pytest.mark.parametrize("group, number, status", [(False, signal.SIGTERM, 143), (True, signal.SIGKILL, -9)],
                         ids=["SIGTERM to irlpi", "SIGKILL to its process group"])
def test_a_kill_ends_every_run(tmp_path, group, number, status):
    work = tmp_path / "work"
    osdi = tmp_path / "bsimcmg.osdi"
    osdi.write_text("fake")
    pids = tmp_path / "pids"
    environment = dict(os.environ, FAKE_NGSPICE_PIDS=str(pids))
    run = subprocess.Popen([sys.executable, "-c", RUN, str(work), str(osdi), str(FAKE), ""],
                           env=environment, stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        wait_for(lambda: pids.is_file() and len(pids.read_text().split()) == 3, 20)
        if group:
            os.killpg(run.pid, number)
        else:
            run.send_signal(number)
        _, errors = run.communicate(timeout=30)
        # runs that irlpi could not end itself must have gone with its group
        wait_for(lambda: not [pid for pid in pids.read_text().split() if alive(int(pid))], 5)
    finally:
        if run.poll() is None:
            run.kill()

    assert run.returncode == status, errors
