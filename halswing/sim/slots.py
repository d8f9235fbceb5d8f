"""A pool of process slots shared by every bench run on the machine, and a child process's own CPU time.

signoff runs several benches side by side (`signoff run -j N`), and a bench of this project starts several
simulator processes of its own (the block simulations' level copies, the lane's segments): without a common bound
the machine's load was twice its core count in CI, every process ran at half a core, and the runs at the end of the
chain (the lane's segments) took twice their CPU time in wall time. Every ngspice run of the project's benches
(halswing.sim.ngspice.run_ngspice) and the logic's training on the model take a slot first; the pool has HALSWING_SLOTS
slots (default: the machine's processor count), one lock file each in HALSWING_SLOT_DIR (default: a folder of the
user's own in the system's temporary folder). A slot is an exclusive flock on its file, so a process that dies
frees its slot; a run that waits for one tries again every POLL_S[PRIORITY] seconds, more often for the lane's
runs. The pool holds no result of any run: it only bounds how many run at once.

child_cpu_seconds(proc, timeout_s) waits for a subprocess.Popen and returns (exit code, its user + system CPU
seconds, from os.wait4), so that runs side by side in one bench each get their own CPU time.
"""
import contextlib
import fcntl
import os
import tempfile
import threading
import time
from pathlib import Path

POLL_S = {"high": 0.1, "normal": 1.0}  # how often a waiting run tries the pool again, by its bench's priority
PRIORITY = "normal"  # this process's: a bench on the sign-off's longest chain (the lane) sets "high", so that a
# freed slot goes to its runs first (an estimate of CI's schedule from the benches' CPU put the rows' part 0.7 minutes
# shorter when the lanes' runs go first)


def pool_size():
    """HALSWING_SLOTS as a whole number of at least 1, else the processor count; raises ValueError on any other."""
    text = os.environ.get("HALSWING_SLOTS", "").strip()
    if not text:
        return max(1, os.cpu_count() or 1)
    try:
        n = int(text)
    except ValueError:
        raise ValueError(f"HALSWING_SLOTS = {text!r} is not a whole number") from None
    if n < 1:
        raise ValueError(f"HALSWING_SLOTS = {n}: the pool needs at least one slot")
    return n


def pool_dir():
    text = os.environ.get("HALSWING_SLOT_DIR", "").strip()
    return Path(text) if text else Path(tempfile.gettempdir()) / f"halswing-slots-{os.getuid()}"


@contextlib.contextmanager
def slot(size=None, folder=None, poll_s=None):
    """Holds one slot of the pool for the `with` block (waits until one is free); yields its number."""
    size = pool_size() if size is None else size
    folder = pool_dir() if folder is None else Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for k in range(size):
            handle = open(folder / f"slot{k}", "a+")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield k
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(POLL_S[PRIORITY] if poll_s is None else poll_s)


def child_cpu_seconds(proc, timeout_s):
    """Waits for the subprocess.Popen `proc` (killing it after timeout_s seconds); returns (exit code, CPU seconds
    of the child: user + system, from os.wait4). Raises TimeoutError when it was killed for its time."""
    fired = threading.Event()

    def kill():
        fired.set()
        proc.kill()

    timer = threading.Timer(timeout_s, kill)
    timer.start()
    try:
        _, status, usage = os.wait4(proc.pid, 0)
    finally:
        timer.cancel()
    proc.returncode = os.waitstatus_to_exitcode(status)
    if fired.is_set():
        raise TimeoutError(f"killed after {timeout_s:.0f} s")
    return proc.returncode, usage.ru_utime + usage.ru_stime


@contextlib.contextmanager
def hold(n, size=None, folder=None, poll_s=None):
    """Holds n slots of the pool for the `with` block (one after another: a bench whose process runs n threads)."""
    with contextlib.ExitStack() as stack:
        for _ in range(n):
            stack.enter_context(slot(size=size, folder=folder, poll_s=poll_s))
        yield


def main(argv):
    """python3 -m halswing.sim.slots N -- COMMAND ...: runs COMMAND holding N slots of the pool; exits with its code."""
    import subprocess
    if len(argv) < 3 or argv[1] != "--":
        raise SystemExit("usage: python3 -m halswing.sim.slots N -- COMMAND [ARGS ...]")
    try:
        n = int(argv[0])
    except ValueError:
        raise SystemExit(f"halswing.sim.slots: {argv[0]!r} is not a number of slots") from None
    if not 1 <= n <= pool_size():
        raise SystemExit(f"halswing.sim.slots: {n} slots asked of a pool of {pool_size()}")
    with hold(n):
        return subprocess.call(argv[2:])


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))
