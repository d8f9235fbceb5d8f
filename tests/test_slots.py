import subprocess
import sys
import threading
import time

import pytest

from halswing.sim import slots


def test_pool_never_holds_more_than_its_size(tmp_path):
    # 7 holders on a pool of 3: never more than 3 inside at once, and every holder gets in.
    inside, most, done = [0], [0], []
    lock = threading.Lock()

    def hold(k):
        with slots.slot(size=3, folder=tmp_path, poll_s=0.01):
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.05)
            with lock:
                inside[0] -= 1
        done.append(k)

    threads = [threading.Thread(target=hold, args=(k,)) for k in range(7)]
    for t in threads:
        t.start()
    for t in threads:
        t.join(timeout=20)
    assert sorted(done) == list(range(7))
    assert most[0] == 3


def test_a_slot_is_freed_when_its_holder_dies(tmp_path):
    # A process holds the only slot and is killed: the slot is free at once (the lock goes with the process).
    code = ("import sys, time; sys.path.insert(0, %r); from halswing.sim import slots\n"
            "with slots.slot(size=1, folder=%r):\n    print('in', flush=True); time.sleep(60)\n") % (
        str(slots.__file__).rsplit("/halswing/sim/", 1)[0], str(tmp_path))
    holder = subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "in"
    got = []
    t = threading.Thread(target=lambda: got.append(slots.slot(size=1, folder=tmp_path, poll_s=0.01).__enter__()))
    t.start()
    t.join(timeout=0.5)
    assert not got  # still held
    holder.kill()
    holder.wait()
    t.join(timeout=5)
    assert got == [0]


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
    # A child that spins for 0.4 s of CPU and one that sleeps 0.4 s: about 0.4 and about 0 CPU seconds (a factor
    # of 2 either way fails).
    busy = subprocess.Popen([sys.executable, "-c", "import time\nt = time.process_time()\n"
                             "while time.process_time() - t < 0.4: pass\n"])
    code, cpu = slots.child_cpu_seconds(busy, 30)
    assert code == 0 and 0.3 < cpu < 0.7
    idle = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(0.4)"])
    code, cpu = slots.child_cpu_seconds(idle, 30)
    assert code == 0 and cpu < 0.15


def test_child_cpu_seconds_kills_at_its_time_and_reports_the_exit_code():
    slow = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(30)"])
    t0 = time.time()
    with pytest.raises(TimeoutError):
        slots.child_cpu_seconds(slow, 0.3)
    assert time.time() - t0 < 5
    failing = subprocess.Popen([sys.executable, "-c", "raise SystemExit(3)"])
    assert slots.child_cpu_seconds(failing, 30)[0] == 3


def test_the_command_form_holds_its_slots_and_passes_the_exit_code(tmp_path, monkeypatch):
    monkeypatch.setenv("HALSWING_SLOT_DIR", str(tmp_path))
    monkeypatch.setenv("HALSWING_SLOTS", "2")
    root = str(slots.__file__).rsplit("/halswing/sim/", 1)[0]
    probe = ("import fcntl, sys\nfrom pathlib import Path\nfree = 0\n"
             "for k in range(2):\n    h = open(Path(%r) / f'slot{k}', 'a+')\n"
             "    try:\n        fcntl.flock(h, fcntl.LOCK_EX | fcntl.LOCK_NB); free += 1\n"
             "    except BlockingIOError:\n        pass\nsys.exit(10 + free)\n") % str(tmp_path)
    run = lambda n: subprocess.run([sys.executable, "-m", "halswing.sim.slots", str(n), "--", sys.executable, "-c", probe],
                                   cwd=root).returncode
    assert run(1) == 11  # one of the two slots held by the command form, one free for the probe
    assert run(2) == 10  # both held
    assert subprocess.run([sys.executable, "-m", "halswing.sim.slots", "3", "--", "true"], cwd=root).returncode != 0
    assert subprocess.run([sys.executable, "-m", "halswing.sim.slots", "x", "--", "true"], cwd=root).returncode != 0


def test_a_high_priority_waiter_takes_a_freed_slot_first(tmp_path, monkeypatch):
    # One slot, held; a normal and a high waiter: the high one gets it when it is freed (it polls ten times as often).
    order = []
    gate = threading.Event()

    def hold():
        with slots.slot(size=1, folder=tmp_path):
            gate.wait(5)
            time.sleep(0.3)

    def wait(name, poll):
        with slots.slot(size=1, folder=tmp_path, poll_s=poll):
            order.append(name)

    holder = threading.Thread(target=hold)
    holder.start()
    time.sleep(0.1)
    waiters = [threading.Thread(target=wait, args=("normal", slots.POLL_S["normal"])),
               threading.Thread(target=wait, args=("high", slots.POLL_S["high"]))]
    for w in waiters:
        w.start()
    gate.set()
    for t in [holder] + waiters:
        t.join(10)
    assert order == ["high", "normal"]
