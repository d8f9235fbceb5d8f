"""ngspice runs: where a run reads its corner and cells (Setup), one deck's batch run in a slot of the machine's pool
with its own CPU time (run_ngspice, CPU_S), and a runner of decks in one folder that keeps each group's CPU time and
takes a deck's second form when its first stops on "Timestep too small" (Runner).
"""
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import slots


@dataclass
class Setup:
    """Where a run reads its corner and cells, and where it works."""

    header: Path
    netlist: Path
    folder: Path
    vdd: float
    corner: str = "tt"
    extra: list = field(default_factory=list)

    @classmethod
    def from_environment(cls):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
        missing = [name for name in need if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"lane: {', '.join(missing)} not set (run it from signoff, or export them)")
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                   float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "tt"))


CPU_S = {}  # str(deck path) -> CPU seconds of its ngspice runs (run_ngspice; a retry on the same path adds), for the
# benches' CPU figures


def run_ngspice(deck_text, path, minutes=60):
    """Runs a deck in batch mode; any error line in its log fails the run (ASAP7 can abort with exit code 0).
    The run first takes a slot of the machine's pool (halswing.sim.slots: the minutes count from its start) and
    keeps its own CPU seconds, added to CPU_S[str(path)], failed runs too."""
    path.write_text(deck_text)
    log = path.with_suffix(".log")
    with slots.slot(), open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", str(path)], stdout=out, stderr=subprocess.STDOUT, cwd=path.parent)
        try:
            returncode, cpu = slots.child_cpu_seconds(proc, minutes * 60)
        except TimeoutError as error:
            raise RuntimeError(f"ngspice ran over its {minutes} minutes on {path.name} ({error}); see {log}") from None
    CPU_S[str(path)] = CPU_S.get(str(path), 0.0) + cpu
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal|FATAL)\b", line) or re.search(r"Timestep too small|simulation\(s\) aborted|no such vector", line)]
    if returncode != 0 or bad or "analysis" not in text.lower():
        raise RuntimeError(f"ngspice failed on {path.name} (exit {returncode}): {bad[:2]}; see {log}")
    return text


@dataclass
class Run:
    """One deck's run: its name, CPU seconds and the log's text."""
    name: str
    cpu_s: float
    log: str


class Runner:
    """Runs decks in the setup's folder and keeps their CPU time (each run's own, from CPU_S, so that groups that run
    side by side each get theirs)."""

    def __init__(self, setup, say=print):
        self.setup, self.say, self.runs = setup, say, []
        self.retried = []  # decks of this corner's run that needed their second form

    def _cpu(self, names):
        return sum(CPU_S.get(str(self.setup.folder / f"{name}.sp"), 0.0) for name in names)

    def run_many(self, group, decks, minutes=10, workers=None):
        """Runs several decks side by side, each as soon as the machine's pool gives it a slot (halswing.sim.slots;
        `workers`, if given, bounds this group's own): decks = [(name, lines, retry)], retry None or the lines of a
        second try when the first stops on "Timestep too small" (an ASAP7 abort); returns their logs in order and
        prints the group's CPU seconds and the number of retries. Each deck takes its second form only when its own
        first one stops. (Once, after two decks had needed it, every later deck of the run went straight to its
        second form: at 5 ps every level copy at ff stopped. At 3 ps the copies that stop at ff are the clock line's
        pair, and with the rule every data copy at ff then ran at 2 ps, its level 0.5 mV above its 3 ps form, and the
        training's clock code at ff with wire scale 1 moved from 6 to 8: bench lane, `signoff sim`, this tree.)"""
        from concurrent.futures import ThreadPoolExecutor
        folder = self.setup.folder
        retries = []

        def one(deck):
            name, lines, retry = deck
            try:
                return run_ngspice("\n".join(lines) + "\n", folder / f"{name}.sp", minutes=minutes)
            except RuntimeError as error:
                if retry is None or "Timestep too small" not in str(error):
                    raise
                retries.append(name)
                self.retried.append(name)
                log = folder / f"{name}.log"
                log.rename(folder / f"{name}.first.log")
                return run_ngspice("\n".join(retry) + "\n", folder / f"{name}.sp", minutes=minutes)

        with ThreadPoolExecutor(max_workers=workers or max(1, len(decks))) as pool:
            logs = list(pool.map(one, decks))
        self.say(f"retries_{group} = {len(retries)}")
        run = Run(group, self._cpu([name for name, _, _ in decks]), "")
        self.runs.append(run)
        self.say(f"cpu_{group}_s = {run.cpu_s:.4g}")
        return logs

    def run(self, name, lines, minutes=10):
        text = run_ngspice("\n".join(lines) + "\n", self.setup.folder / f"{name}.sp", minutes=minutes)
        run = Run(name, self._cpu([name]), text)
        self.runs.append(run)
        self.say(f"cpu_{name}_s = {run.cpu_s:.4g}")
        return run
