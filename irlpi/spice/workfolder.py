import datetime
import fcntl
import os
import shlex
import sys
import threading
from pathlib import Path

from irlpi.errors import IrlpiError

# open lock files of this process, by resolved work folder; closing one would free its lock
_held = {}
_held_lock = threading.Lock()
# runs of one kind that a work folder takes within one second
MAX_SAME_SECOND = 99


def hold_work_folder(work):
    """Take the work folder for this process, or refuse if another process has it."""
    folder = Path(work).resolve()
    with _held_lock:
        if folder in _held:
            return folder
        path = folder / "lock"
        try:
            folder.mkdir(parents=True, exist_ok=True)
            descriptor = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
        except OSError as error:
            raise IrlpiError(f"cannot make the lock of work folder {folder} ({path}: {error.strerror})") from None
        try:
            fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            holder = _read_holder(descriptor)
            os.close(descriptor)
            raise IrlpiError(f"work folder {folder} is in use by {holder}; wait for it to finish "
                             f"or give another --work") from None
        except OSError as error:
            os.close(descriptor)
            raise IrlpiError(f"cannot lock work folder {folder} ({path}: {error.strerror})") from None
        _write_holder(descriptor)
        _held[folder] = descriptor
    return folder


def _write_holder(descriptor):
    text = f"{os.getpid()}\n{shlex.join(sys.orig_argv)}\n"
    os.ftruncate(descriptor, 0)
    os.pwrite(descriptor, text.encode(), 0)


def _read_holder(descriptor):
    # the holder writes its pid just after taking the lock, so the file can still be empty
    text = os.pread(descriptor, 4096, 0).decode(errors="replace")
    pid, _, command = text.partition("\n")
    if not pid.strip():
        return "another process (its pid is not written yet)"
    return f"process {pid.strip()} ({command.strip() or 'command not written'})"


def new_run_name(work, kind):
    """KIND-STAMP, made unique in the work folder with -2, -3 ... when a run of the same second has it."""
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    folder = Path(work) / "runs"
    folder.mkdir(parents=True, exist_ok=True)
    for number in range(1, MAX_SAME_SECOND + 1):
        name = f"{kind}-{stamp}" + (f"-{number}" if number > 1 else "")
        try:
            os.close(os.open(folder / name, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o644))
        except FileExistsError:
            continue
        return name
    raise IrlpiError(f"{MAX_SAME_SECOND} runs named {kind}-{stamp} are already in {folder}")
