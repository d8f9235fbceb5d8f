"""The logic's flow stage by stage: which stages of an earlier run of the same inputs bench flow takes over.

The kit's stock OpenROAD flow runs seven stages in order, each from the results of the one before:

    synth  floorplan  place  cts  grt  route  final

Before a stage's scripts run, they erase every variable that the flow's own list (its variables.yaml, read by its
scripts/non_stage_variables.py) places in other stages only. So what a stage makes depends on the stage before,
on the values of the variables left to it, on the files those values name, on the flow's own scripts and tools,
and on the thread count. A stage's key is a hash of these, chained on the key of the stage before:

    key(stage) = sha256(key(stage before), stage, its variables and their values, the files they name, extra)

Values are taken as the flow resolves them (its `make vars`, vars.sh; less its listings of the files a run has made
so far, RESULTS_V and the like), with the project's root and the run's work folder written as $ROOT and $WORK, so that a copy of the project elsewhere gets the same keys. A file inside the
project counts by its content; a file outside it (the kit's Liberty, LEF, the flow's platform) by its path, size
and time. `extra` carries the flow's scripts, the tools' versions and the thread count (benches/flow.py).

Bench flow stores each finished stage's files under its key (store) and, before a run, puts back the longest run
of stages from synth on whose keys are unchanged (take_over), their files stamped in stage order and newer than
any project file, so that the stock Makefile finds them up to date and runs from the first stage whose inputs
changed. A stage is finished when the files that the next stage reads are all there (DONE). A file that no
stage's patterns hold is never put back: a stage that needs it is then run again, which is slower, never wrong.

    read_vars(text)                              {name: value} of a vars.sh; ValueError on a line it can't read
    read_non_stage(text)                         {stage: set of names erased there}; ValueError on a stage missing
    stage_keys(variables, non_stage, root, work, extra)   [key of each stage, in order]
    newest_input(variables, root)                the newest time of the project's files the variables name
    take_over(cache, work, keys, newest=0.0)     the stages put back, in order
    store(cache, work, keys)                     the stages stored (a stage already stored under its key is kept)
"""
from __future__ import annotations

import fnmatch
import hashlib
import os
import re
import shutil
import time
from pathlib import Path

STAGES = ("synth", "floorplan", "place", "cts", "grt", "route", "final")
DESIGN = ("asap7", "halswing", "base")        # PLATFORM, DESIGN_NICKNAME, FLOW_VARIANT of flow/config.mk
KINDS = ("results", "logs", "reports", "objects")

# Each stage's files, by name, in each of the flow's folders (<kind>/asap7/halswing/base/).
PATTERNS = {
    "synth": {"results": ("1_*", "clock_period.txt", "mem.json"), "logs": ("1_*",),
              "reports": ("synth_*",), "objects": ("abc.constr", "copyright.txt")},
    "floorplan": {"results": ("2_*",), "logs": ("2_*",), "reports": ("2_*",)},
    "place": {"results": ("3_*",), "logs": ("3_*",), "reports": ("3_*",)},
    "cts": {"results": ("4_*",), "logs": ("4_*",), "reports": ("4_*",)},
    "grt": {"results": ("5_1_*", "route.guide"), "logs": ("5_1_*",), "reports": ("5_1_*", "grt_*", "congestion*")},
    "route": {"results": ("5_2_*", "5_3_*", "5_route.*"), "logs": ("5_2_*", "5_3_*"),
              "reports": ("5_2_*", "5_3_*", "5_route_drc*", "drt_*")},
    "final": {"results": ("6_*",), "logs": ("6_*",), "reports": ("6_*", "final_*", "cts_*"),
              "objects": ("klayout*",)},
}

# The files of a finished stage: what the next stage (or the bench) reads.
DONE = {
    "synth": ("results/1_synth.odb", "results/1_synth.sdc"),
    "floorplan": ("results/2_floorplan.odb", "results/2_floorplan.sdc"),
    "place": ("results/3_place.odb", "results/3_place.sdc"),
    "cts": ("results/4_cts.odb", "results/4_cts.sdc"),
    "grt": ("results/5_1_grt.odb", "results/5_1_grt.sdc", "results/route.guide", "logs/5_1_grt.log"),
    "route": ("results/5_route.odb", "results/5_route.sdc", "logs/5_2_route.log"),
    "final": ("results/6_final.odb", "results/6_final.gds", "logs/6_report.log"),
}

_EXPORT = re.compile(r'^export ([A-Za-z_][A-Za-z0-9_]*)="(.*)"$')


def read_vars(text: str) -> dict[str, str]:
    """{name: value} of the flow's vars.sh: its first line sets FLOW_HOME, then one `export NAME="value"` a line."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not lines[0].startswith("export FLOW_HOME="):
        raise ValueError("not a vars.sh of the flow (its first line sets FLOW_HOME)")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        match = _EXPORT.match(line)
        if not match:
            raise ValueError(f"vars.sh line {number} is not export NAME=\"value\": {line[:80]!r}")
        found[match.group(1)] = match.group(2)
    if "PLATFORM" not in found or "DESIGN_NAME" not in found:
        raise ValueError("vars.sh sets no PLATFORM or DESIGN_NAME")
    return found


def read_non_stage(text: str) -> dict[str, set[str]]:
    """{stage: the variables erased there} from lines 'stage: NAME NAME ...', one for each stage of STAGES."""
    found: dict[str, set[str]] = {}
    for line in text.splitlines():
        head, sep, rest = line.partition(":")
        if sep and head.strip() in STAGES:
            found[head.strip()] = set(rest.split())
    missing = [stage for stage in STAGES if stage not in found]
    if missing:
        raise ValueError(f"no list of erased variables for stage {', '.join(missing)}")
    if not any(found.values()):
        raise ValueError("every stage's list of erased variables is empty")
    return found


def _named_files(value: str, flow_home: str) -> list[str]:
    paths = []
    for token in value.replace("${FLOW_HOME}", flow_home).split():
        if token.startswith("/") and os.path.isfile(token):
            paths.append(token)
    return paths


def newest_input(variables: dict[str, str], root: str | Path, flow_home: str = "") -> float:
    """The newest modification time of the project's files named in the variables (0 when none)."""
    root = str(Path(root).resolve()).rstrip("/") + "/"
    flow_home = flow_home or os.environ.get("FLOW_HOME", "")
    times = [os.stat(path).st_mtime for value in variables.values()
             for path in _named_files(value, flow_home) if path.startswith(root)]
    return max(times, default=0.0)


def _file_key(path: str, root: str) -> str:
    if path == root or path.startswith(root.rstrip("/") + "/"):
        return "content " + hashlib.sha256(Path(path).read_bytes()).hexdigest()
    stat = os.stat(path)
    return f"outside {stat.st_size} {int(stat.st_mtime)}"


BY_PATH = ("DESIGN_CONFIG",)   # its settings are the variables themselves: the file counts by its path only
# The flow's listings of the files in its results folder (`$(notdir $(wildcard $(RESULTS_DIR)/*.v))` and the like):
# what a run has made so far, not what a stage reads.
LISTINGS = ("RESULTS_ODB", "RESULTS_DEF", "RESULTS_GDS", "RESULTS_OAS", "RESULTS_V")


def stage_keys(variables: dict[str, str], non_stage: dict[str, set[str]], root: str | Path, work: str | Path,
               extra: str, flow_home: str = "") -> list[str]:
    """The key of each stage of STAGES, each chained on the one before (module text)."""
    root, work = str(Path(root).resolve()), str(Path(work).resolve())
    flow_home = flow_home or os.environ.get("FLOW_HOME", "")

    def normal(text: str) -> str:
        return text.replace(work, "$WORK").replace(root, "$ROOT")

    keys, before = [], ""
    for stage in STAGES:
        digest = hashlib.sha256()
        digest.update(f"{before}\0{stage}\0{extra}\0".encode())
        for name in sorted(name for name in set(variables) - non_stage[stage] if name not in LISTINGS):
            value = variables[name]
            digest.update(f"{name}={normal(value)}\0".encode())
            for path in ([] if name in BY_PATH else _named_files(value, flow_home)):
                if not path.startswith(work):
                    digest.update(f"{normal(path)}:{_file_key(path, root)}\0".encode())
        before = digest.hexdigest()
        keys.append(before)
    return keys


def _folder(base: Path, kind: str) -> Path:
    return base.joinpath(kind, *DESIGN)


def stage_files(work: str | Path, stage: str) -> list[tuple[str, Path]]:
    """[(kind/name, path), ...] of the stage's files in a work folder, by PATTERNS, sorted by time then name."""
    found = []
    for kind, patterns in PATTERNS[stage].items():
        folder = _folder(Path(work), kind)
        if not folder.is_dir():
            continue
        for path in folder.iterdir():
            if path.is_file() and any(fnmatch.fnmatchcase(path.name, p) for p in patterns):
                found.append((f"{kind}/{path.name}", path))
    return sorted(found, key=lambda item: (item[1].stat().st_mtime, item[0]))


def finished(work: str | Path, stage: str) -> bool:
    """Whether every file that the stage's successor reads is in the work folder (DONE)."""
    return all(_folder(Path(work), rel.split("/")[0]).joinpath(rel.split("/")[1]).is_file()
               for rel in DONE[stage])


def _stored_key(cache: Path, stage: str) -> str:
    key_file = cache / stage / "key"
    return key_file.read_text().strip() if key_file.is_file() else ""


def store(cache: str | Path, work: str | Path, keys: list[str]) -> list[str]:
    """Store each finished stage of the work folder, from synth on up to the first unfinished one, under its key.

    A stage already stored under the same key is kept as it is. Each stage is written to a new folder that then
    replaces the old one, so that a run stopped halfway leaves no stage half stored.
    """
    cache = Path(cache)
    stored = []
    for stage, key in zip(STAGES, keys):
        if not finished(work, stage):
            break
        if _stored_key(cache, stage) == key:
            continue
        fresh = cache / f".{stage}.{os.getpid()}"
        shutil.rmtree(fresh, ignore_errors=True)
        for rel, path in stage_files(work, stage):
            target = fresh / "files" / rel
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(path, target)
        (fresh / "files").mkdir(parents=True, exist_ok=True)
        (fresh / "key").write_text(key + "\n")
        old = cache / stage
        if old.exists():
            shutil.rmtree(old)
        fresh.rename(old)
        stored.append(stage)
    return stored


def take_over(cache: str | Path, work: str | Path, keys: list[str], newest: float = 0.0) -> list[str]:
    """Put back into the work folder the stages from synth on whose stored key equals the present one.

    The files put back are stamped in stage order (each stage's in its stored order), all after `newest` (the
    newest time of the project's files that the flow reads) and none in the future, so that the stock Makefile
    takes them as up to date. A stage stored with no file, or whose files don't make it finished, ends the run of
    stages taken over there.
    """
    cache, work = Path(cache), Path(work)
    taken: list[tuple[str, list[Path]]] = []
    for stage, key in zip(STAGES, keys):
        if _stored_key(cache, stage) != key:
            break
        files = cache / stage / "files"
        placed = []
        for source in sorted((p for p in files.rglob("*") if p.is_file()), key=lambda p: (p.stat().st_mtime, p.name)):
            kind = source.relative_to(files).parts[0]
            if kind not in KINDS:
                raise ValueError(f"stored stage {stage} holds {source.relative_to(files)}, outside the flow's folders")
            target = _folder(work, kind) / source.name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
            placed.append(target)
        if not placed or not finished(work, stage):
            for path in placed:
                path.unlink()
            break
        taken.append((stage, placed))
    count = sum(len(placed) for _, placed in taken)
    if count:
        step = 0.001
        start = max(time.time() - 1.0 - count * step, newest + step)
        end = start + count * step
        if end > time.time():
            time.sleep(end - time.time() + 0.01)
        index = 0
        for _, placed in taken:
            for path in placed:
                stamp = start + index * step
                os.utime(path, (stamp, stamp))
                index += 1
    return [stage for stage, _ in taken]
