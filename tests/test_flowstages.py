"""Tests of halswing/flowstages.py: the flow's stage keys, and the stages stored and taken over."""
import os
import time
from pathlib import Path

import pytest

from halswing import flowstages as fs

VARS = """export FLOW_HOME=${FLOW_HOME:-$(pwd)}
export PLATFORM="asap7"
export DESIGN_NAME="halswing_top"
export VERILOG_FILES="ROOT/rtl/a.sv ROOT/rtl/b.sv"
export SDC_FILE="ROOT/flow/top.sdc"
export DESIGN_CONFIG="ROOT/flow/config.mk"
export CORE_UTILIZATION="50"
export HOLD_SLACK_MARGIN="20"
export DETAILED_ROUTE_ARGS="-droute_end_iter 64"
export RESULTS_DIR="WORK/results/asap7/halswing/base"
"""

# As the flow's list has them: the route's argument only in route, the hold margin in floorplan, cts and grt,
# the utilisation in floorplan, the sources in synth; the rest in every stage.
ONLY = {"DETAILED_ROUTE_ARGS": {"route"}, "HOLD_SLACK_MARGIN": {"floorplan", "cts", "grt"},
        "CORE_UTILIZATION": {"floorplan"}, "VERILOG_FILES": {"synth"}, "SDC_FILE": {"synth"}}
NON_STAGE = {stage: {name for name, where in ONLY.items() if stage not in where} for stage in fs.STAGES}


def tree(base: Path) -> tuple[Path, Path]:
    root, work = base / "proj", base / "proj" / "build" / "run" / "flow"
    for rel, text in (("rtl/a.sv", "module a; endmodule\n"), ("rtl/b.sv", "module b; endmodule\n"),
                      ("flow/top.sdc", "create_clock -period 1000 clk\n"), ("flow/config.mk", "export X = 1\n")):
        (root / rel).parent.mkdir(parents=True, exist_ok=True)
        (root / rel).write_text(text)
    work.mkdir(parents=True)
    return root, work


def variables(root: Path, work: Path, **changes) -> dict:
    found = fs.read_vars(VARS.replace("ROOT", str(root)).replace("WORK", str(work)))
    found.update(changes)
    return found


def keys(root, work, extra="tools 1 threads 8", **changes):
    return fs.stage_keys(variables(root, work, **changes), NON_STAGE, root, work, extra, "/nonexistent")


def test_read_vars_reads_each_export_and_rejects_garbled_lines():
    found = fs.read_vars(VARS)
    assert found["CORE_UTILIZATION"] == "50" and found["DETAILED_ROUTE_ARGS"] == "-droute_end_iter 64"
    assert len(found) == 9
    with pytest.raises(ValueError, match="line 4"):
        fs.read_vars(VARS.replace('export VERILOG_FILES="', "VERILOG_FILES="))
    with pytest.raises(ValueError, match="FLOW_HOME"):
        fs.read_vars(VARS.split("\n", 1)[1])
    with pytest.raises(ValueError, match="PLATFORM"):
        fs.read_vars(VARS.replace('export PLATFORM="asap7"\n', ""))
    with pytest.raises(ValueError):
        fs.read_vars("")


def test_read_non_stage_needs_every_stage():
    text = "\n".join(f"{stage}: {' '.join(sorted(NON_STAGE[stage]))}" for stage in fs.STAGES)
    assert fs.read_non_stage("OpenROAD banner\n" + text) == NON_STAGE
    with pytest.raises(ValueError, match="route"):
        fs.read_non_stage("\n".join(line for line in text.splitlines() if not line.startswith("route:")))
    with pytest.raises(ValueError, match="empty"):
        fs.read_non_stage("\n".join(f"{stage}:" for stage in fs.STAGES))
    with pytest.raises(ValueError):
        fs.read_non_stage("")


def test_a_route_argument_changes_only_route_and_final(tmp_path):
    root, work = tree(tmp_path)
    clean = keys(root, work)
    assert len(set(clean)) == len(fs.STAGES)
    slipped = keys(root, work, DETAILED_ROUTE_ARGS="-droute_end_iter 1")
    assert slipped[:5] == clean[:5] and slipped[5] != clean[5] and slipped[6] != clean[6]


def test_the_hold_margin_changes_floorplan_on_and_the_utilisation_too(tmp_path):
    root, work = tree(tmp_path)
    clean = keys(root, work)
    for changed in (keys(root, work, HOLD_SLACK_MARGIN="-20"), keys(root, work, CORE_UTILIZATION="35")):
        assert changed[0] == clean[0] and all(a != b for a, b in zip(changed[1:], clean[1:]))


def test_a_source_file_s_content_changes_every_key_its_time_none(tmp_path):
    root, work = tree(tmp_path)
    clean = keys(root, work)
    os.utime(root / "rtl" / "b.sv", (1e9, 1e9))
    assert keys(root, work) == clean
    (root / "rtl" / "b.sv").write_text("module b; wire w; endmodule\n")
    assert all(a != b for a, b in zip(keys(root, work), clean))


def test_the_configuration_file_counts_by_its_settings_not_its_text(tmp_path):
    root, work = tree(tmp_path)
    clean = keys(root, work)
    (root / "flow" / "config.mk").write_text("# a comment\nexport X = 1\n")
    assert keys(root, work) == clean


def test_the_results_folder_s_listings_count_not(tmp_path):
    root, work = tree(tmp_path)
    assert keys(root, work, RESULTS_V="1_2_yosys.v 6_final.v", RESULTS_GDS="6_final.gds") == keys(root, work)
    assert keys(root, work, RESULTS_DIR="elsewhere") != keys(root, work)


def test_a_copy_elsewhere_has_the_same_keys_and_other_tools_other_keys(tmp_path):
    root_a, work_a = tree(tmp_path / "a")
    root_b, work_b = tree(tmp_path / "b" / "deeper")
    assert keys(root_a, work_a) == keys(root_b, work_b)
    other = keys(root_a, work_a, extra="tools 2 threads 8")
    assert all(a != b for a, b in zip(other, keys(root_a, work_a)))


def put(work: Path, rel: str, stamp: float, text: str = "x") -> Path:
    kind, name = rel.split("/")
    path = work.joinpath(kind, *fs.DESIGN, name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (stamp, stamp))
    return path


def a_run_through(work: Path, last: str) -> None:
    """A work folder whose stages up to `last` are finished: each stage's DONE files and a log, in time order."""
    stamp = 1_700_000_000.0
    for stage in fs.STAGES[:fs.STAGES.index(last) + 1]:
        for rel in fs.DONE[stage] + (f"logs/{fs.PATTERNS[stage]['logs'][0].replace('*', 'step.log')}",):
            stamp += 10
            put(work, rel, stamp, text=f"{stage} {rel}")


def test_store_then_take_over_puts_back_the_unchanged_stages_in_order(tmp_path):
    root, work = tree(tmp_path)
    a_run_through(work, "final")
    put(work, "results/unlisted.txt", 1_700_000_005.0)
    clean = keys(root, work)
    cache = tmp_path / "cache"
    assert fs.store(cache, work, clean) == list(fs.STAGES)
    assert fs.store(cache, work, clean) == []                       # stored under the same keys: kept
    assert not (cache / "synth" / "files" / "results" / "unlisted.txt").exists()
    fresh = tmp_path / "fresh" / "flow"
    slipped = keys(root, fresh, DETAILED_ROUTE_ARGS="-droute_end_iter 1")
    newest = time.time() - 5
    before = time.time()
    assert fs.take_over(cache, fresh, slipped, newest) == ["synth", "floorplan", "place", "cts", "grt"]
    results = fresh.joinpath("results", *fs.DESIGN)
    assert (results / "5_1_grt.odb").read_text() == "grt results/5_1_grt.odb"
    assert not (results / "5_route.odb").exists() and not (results / "unlisted.txt").exists()
    order = [results / "1_synth.odb", results / "1_synth.sdc", results / "2_floorplan.odb",
             results / "4_cts.sdc", results / "5_1_grt.odb", results / "route.guide"]
    stamps = [path.stat().st_mtime for path in order]
    assert stamps == sorted(stamps) and len(set(stamps)) == len(stamps)
    assert min(stamps) > newest and max(stamps) <= time.time() and max(stamps) >= before - 2


def a_stored_run(tmp_path, last):
    """A tree, its work folder run through `last`, its keys and the cache that the run was stored in."""
    root, work = tree(tmp_path)
    a_run_through(work, last)
    clean = keys(root, work)
    cache = tmp_path / "cache"
    fs.store(cache, work, clean)
    return root, work, clean, cache


def test_take_over_stops_at_the_first_changed_key_and_at_a_changed_source(tmp_path):
    root, work, clean, cache = a_stored_run(tmp_path, "final")
    assert fs.take_over(cache, tmp_path / "f1", keys(root, work, HOLD_SLACK_MARGIN="-20")) == ["synth"]
    assert fs.take_over(cache, tmp_path / "f2", clean) == list(fs.STAGES)
    (root / "rtl" / "a.sv").write_text("module a; wire v; endmodule\n")
    assert fs.take_over(cache, tmp_path / "f3", keys(root, work)) == []
    assert not (tmp_path / "f3").exists() or not any((tmp_path / "f3").rglob("*.odb"))


def test_an_unfinished_stage_is_not_stored_nor_any_after_it(tmp_path):
    root, work = tree(tmp_path)
    a_run_through(work, "final")
    work.joinpath("results", *fs.DESIGN, "4_cts.sdc").unlink()
    assert fs.store(tmp_path / "cache", work, keys(root, work)) == ["synth", "floorplan", "place"]
    assert not (tmp_path / "cache" / "cts").exists()


def test_a_stored_stage_that_lost_a_file_is_not_taken_over(tmp_path):
    _, _, clean, cache = a_stored_run(tmp_path, "grt")
    (cache / "place" / "files" / "results" / "3_place.sdc").unlink()
    fresh = tmp_path / "fresh"
    assert fs.take_over(cache, fresh, clean) == ["synth", "floorplan"]
    assert not fresh.joinpath("results", *fs.DESIGN, "3_place.odb").exists()
    (cache / "synth" / "files" / "stray").mkdir()
    (cache / "synth" / "files" / "stray" / "x").write_text("x")
    with pytest.raises(ValueError, match="outside"):
        fs.take_over(cache, tmp_path / "fresh2", clean)


def test_stage_files_sorted_by_time_in_either_order(tmp_path):
    work = tmp_path / "flow"
    put(work, "results/2_1_floorplan.odb", 200.0)
    put(work, "results/2_floorplan.odb", 100.0)
    put(work, "logs/2_1_floorplan.log", 150.0)
    put(work, "results/3_place.odb", 50.0)
    assert [rel for rel, _ in fs.stage_files(work, "floorplan")] == [
        "results/2_floorplan.odb", "logs/2_1_floorplan.log", "results/2_1_floorplan.odb"]
    put(work, "results/2_floorplan.odb", 300.0)
    assert [rel for rel, _ in fs.stage_files(work, "floorplan")][-1] == "results/2_floorplan.odb"
    assert fs.stage_files(tmp_path / "none", "floorplan") == []
