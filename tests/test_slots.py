"""The pool of process slots (halswing/sim/slots.py), decided by counts and events: a waiter's poll goes through a
stand-in clock (VirtualClock) that the test advances, so that no sleep's length decides a test."""
import subprocess
import sys
import threading
import types

import pytest

from halswing.sim import slots

ROOT = str(slots.__file__).rsplit("/halswing/sim/", 1)[0]
GUARD_S = 30  # a hang guard only: a wait that runs out fails the test; no pass waits on it


class VirtualClock:
    """Stands in for slots' time.sleep: a waiter that found every slot taken is put to sleep until the test wakes
    it (the earliest wake time first, by the poll seconds it asked for), and the test reads who sleeps and how
    often each thread polled. Every state change notifies `cond`, which the test's own counts share."""

    def __init__(self):
        self.cond = threading.Condition()
        self.now = 0.0
        self.sleepers = {}  # thread name -> (wake time, event)
        self.polls = {}  # thread name -> polls refused so far

    def sleep(self, seconds):
        name, event = threading.current_thread().name, threading.Event()
        with self.cond:
            self.sleepers[name] = (self.now + seconds, event)
            self.polls[name] = self.polls.get(name, 0) + 1
            self.cond.notify_all()
        event.wait()

    def wait_for(self, predicate):
        """Waits (under cond) until predicate() holds; the hang guard's expiry fails the test."""
        with self.cond:
            assert self.cond.wait_for(predicate, GUARD_S), "the pool's threads stopped moving"

    def wake_earliest(self):
        """Wakes the sleeper whose wake time comes first; returns its name."""
        with self.cond:
            name, (at, event) = min(self.sleepers.items(), key=lambda item: item[1][0])
            del self.sleepers[name]
            self.now = at
        event.set()
        return name


@pytest.fixture
def clock(monkeypatch):
    clock = VirtualClock()
    monkeypatch.setattr(slots, "time", types.SimpleNamespace(sleep=clock.sleep))
    return clock


def test_pool_never_holds_more_than_its_size(tmp_path, clock):
    # 7 holders on a pool of 3, each holding its slot until the test releases it: with every thread either inside,
    # asleep after a refused poll or done, never more than 3 inside; the test frees one holder at a time when 3
    # are inside (or wakes the earliest sleeper when fewer are), and every holder gets in.
    inside, done, most = set(), [], [0]
    release = {k: threading.Event() for k in range(7)}

    def hold(k):
        with slots.slot(size=3, folder=tmp_path, poll_s=0.01):
            with clock.cond:
                inside.add(k)
                most[0] = max(most[0], len(inside))
                clock.cond.notify_all()
            release[k].wait()
            with clock.cond:
                inside.discard(k)
        with clock.cond:
            done.append(k)
            clock.cond.notify_all()

    threads = [threading.Thread(target=hold, args=(k,), name=f"holder{k}") for k in range(7)]
    for t in threads:
        t.start()
    settled = lambda: len(inside) + len(clock.sleepers) + len(done) == 7
    clock.wait_for(settled)
    assert len(inside) == 3 and len(clock.sleepers) == 4  # three in, four refused
    for _ in range(100):  # far more steps than 7 holders need
        with clock.cond:
            if len(done) == 7:
                break
            full = len(inside) == 3 or not clock.sleepers
            first = min(inside) if full else None
        if full:
            before = len(done)
            release[first].set()
            clock.wait_for(lambda: len(done) > before and settled())
        else:
            clock.wake_earliest()
            clock.wait_for(settled)
        assert len(inside) <= 3
    for t in threads:
        t.join(GUARD_S)
    assert sorted(done) == list(range(7))
    assert most[0] == 3
    assert sum(1 for n in clock.polls.values() if n >= 1) == 4  # the four refused at the start, and no other, waited


def test_a_slot_is_freed_when_its_holder_dies(tmp_path, clock):
    # A process holds the only slot (it waits on its stdin, which stays open) and is killed: a waiter refused while it
    # lives takes the slot on its next poll after the process is gone (the lock goes with the process).
    code = ("import sys; sys.path.insert(0, %r); from halswing.sim import slots\n"
            "with slots.slot(size=1, folder=%r):\n    print('in', flush=True); sys.stdin.read()\n") % (ROOT, str(tmp_path))
    holder = subprocess.Popen([sys.executable, "-c", code], stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "in"
        got = []
        waiter = threading.Thread(target=lambda: got.append(slots.slot(size=1, folder=tmp_path).__enter__()),
                                  name="waiter")
        waiter.start()
        clock.wait_for(lambda: "waiter" in clock.sleepers)
        assert not got and clock.polls["waiter"] == 1  # refused while the holder lives
        clock.wake_earliest()
        clock.wait_for(lambda: "waiter" in clock.sleepers)
        assert not got and clock.polls["waiter"] == 2  # and again
    finally:
        holder.kill()
        holder.wait()
    clock.wake_earliest()
    waiter.join(GUARD_S)
    assert got == [0] and clock.polls["waiter"] == 2  # in on the first poll after the holder died


@pytest.mark.parametrize("text", ["0", "-2", "two", "1.5"])
def test_a_garbled_pool_size_fails(monkeypatch, text):
    monkeypatch.setenv("HALSWING_SLOTS", text)
    with pytest.raises(ValueError):
        slots.pool_size()


def test_pool_size_from_the_environment_or_the_processors(monkeypatch):
    monkeypatch.setenv("HALSWING_SLOTS", "5")
    assert slots.pool_size() == 5
    monkeypatch.delenv("HALSWING_SLOTS")
    assert slots.pool_size() >= 1


def test_child_cpu_seconds_of_a_busy_and_an_idle_child():
    # A child that spins for 0.4 s of its own CPU, and one that waits on its stdin all the while (closed once the
    # busy one has ended): about 0.4 and about 0 CPU seconds (a factor of 2 either way fails); the idle child's wait,
    # as long as the busy child's run at least, costs it no CPU.
    idle = subprocess.Popen([sys.executable, "-c", "import sys\nprint('waiting', flush=True)\nsys.stdin.read()\n"],
                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    assert idle.stdout.readline().strip() == "waiting"
    busy = subprocess.Popen([sys.executable, "-c", "import time\nt = time.process_time()\n"
                             "while time.process_time() - t < 0.4: pass\n"])
    code, cpu = slots.child_cpu_seconds(busy, 60)
    assert code == 0 and 0.3 < cpu < 0.7
    assert idle.poll() is None  # still waiting when the busy child has ended
    idle.stdin.close()
    code, cpu = slots.child_cpu_seconds(idle, 60)
    assert code == 0 and cpu < 0.15


def test_child_cpu_seconds_kills_at_its_time_and_reports_the_exit_code():
    # A child that never ends on its own (it waits on its stdin, left open) is killed when its time runs out.
    slow = subprocess.Popen([sys.executable, "-c", "import sys; sys.stdin.read()"], stdin=subprocess.PIPE)
    try:
        with pytest.raises(TimeoutError):
            slots.child_cpu_seconds(slow, 0.3)
        assert slow.returncode == -9  # killed (SIGKILL), not ended
    finally:
        slow.stdin.close()
    failing = subprocess.Popen([sys.executable, "-c", "raise SystemExit(3)"])
    assert slots.child_cpu_seconds(failing, 30)[0] == 3


def test_the_command_form_holds_its_slots_and_passes_the_exit_code(tmp_path, monkeypatch):
    monkeypatch.setenv("HALSWING_SLOT_DIR", str(tmp_path))
    monkeypatch.setenv("HALSWING_SLOTS", "2")
    probe = ("import fcntl, sys\nfrom pathlib import Path\nfree = 0\n"
             "for k in range(2):\n    h = open(Path(%r) / f'slot{k}', 'a+')\n"
             "    try:\n        fcntl.flock(h, fcntl.LOCK_EX | fcntl.LOCK_NB); free += 1\n"
             "    except BlockingIOError:\n        pass\nsys.exit(10 + free)\n") % str(tmp_path)
    run = lambda n: subprocess.run([sys.executable, "-m", "halswing.sim.slots", str(n), "--", sys.executable, "-c",
                                    probe], cwd=ROOT).returncode
    assert run(1) == 11  # one of the two slots held by the command form, one free for the probe
    assert run(2) == 10  # both held
    assert subprocess.run([sys.executable, "-m", "halswing.sim.slots", "3", "--", "true"], cwd=ROOT).returncode != 0
    assert subprocess.run([sys.executable, "-m", "halswing.sim.slots", "x", "--", "true"], cwd=ROOT).returncode != 0


@pytest.mark.parametrize("first", ["normal", "high"])
def test_a_high_priority_waiter_takes_a_freed_slot_first(tmp_path, clock, first):
    # One slot, held; a normal and a high waiter (started in either order), each refused once and asleep for its
    # priority's poll seconds (POLL_S). The holder lets go; the clock then wakes them in the order of their wake
    # times: the high one, polling ten times as often, takes the slot first.
    order, left = [], []
    gate = threading.Event()
    held = threading.Event()

    def hold():
        with slots.slot(size=1, folder=tmp_path):
            held.set()
            gate.wait()

    def wait(name):
        with slots.slot(size=1, folder=tmp_path, poll_s=slots.POLL_S[name]):
            with clock.cond:
                order.append(name)
        with clock.cond:  # its slot is free again
            left.append(name)
            clock.cond.notify_all()

    holder = threading.Thread(target=hold, name="holder")
    holder.start()
    assert held.wait(GUARD_S)
    names = [first, "high" if first == "normal" else "normal"]
    waiters = [threading.Thread(target=wait, args=(name,), name=name) for name in names]
    for w in waiters:
        w.start()
    clock.wait_for(lambda: set(clock.sleepers) == {"normal", "high"})
    gate.set()
    holder.join(GUARD_S)
    assert not holder.is_alive()
    for _ in range(4):
        with clock.cond:
            if len(left) == 2 or not clock.sleepers:
                break
        clock.wake_earliest()
        clock.wait_for(lambda: len(left) + len(clock.sleepers) == 2)
    for w in waiters:
        w.join(GUARD_S)
    assert order == ["high", "normal"]
    assert clock.polls == {"normal": 1, "high": 1}  # each refused once, while the holder held the slot
