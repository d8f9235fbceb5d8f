"""The logic's simulator runs: the RTL (rtl/*.sv) and a bench wrapper (benches/logic/<toplevel>.sv) built with
Icarus Verilog (-g2012) through cocotb's runner, and a cocotb test module run on the built toplevel."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def build(build_dir, toplevel="tb_top", extra_sources=(), log_file=None):
    """Compiles the RTL and the bench wrapper with Icarus (-g2012) into build_dir. Returns the runner."""
    from cocotb_tools.runner import get_runner
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise RuntimeError("no RTL in rtl/")
    wrapper = ROOT / "benches" / "logic" / f"{toplevel}.sv"
    runner = get_runner("icarus")
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    try:
        runner.build(sources=[*rtl, wrapper, *extra_sources], hdl_toplevel=toplevel, build_dir=build_dir,
                     timescale=("1ps", "1ps"), always=True, log_file=log_file)
    except (Exception, SystemExit) as error:
        raise RuntimeError(f"Icarus build failed: {error}") from error
    return runner


def run_tests(runner, build_dir, test_module, toplevel, env, test_dir, log_file=None, testcase=None):
    """Runs cocotb test_module on the built toplevel; returns (tests, failed) from its results file and raises
    RuntimeError when the simulation does not run or reports no test."""
    from cocotb_tools.check_results import get_results
    test_dir = Path(test_dir)
    test_dir.mkdir(parents=True, exist_ok=True)
    xml = test_dir / f"results_{toplevel}.xml"
    if xml.exists():
        xml.unlink()
    if str(ROOT) not in sys.path:   # the runner hands the simulator's Python this process's sys.path
        sys.path.insert(0, str(ROOT))
    full_env = {"COCOTB_ANSI_OUTPUT": "0", **env}
    try:
        runner.test(test_module=test_module, hdl_toplevel=toplevel, build_dir=build_dir, test_dir=test_dir,
                    extra_env=full_env, results_xml=str(xml), log_file=log_file, testcase=testcase, seed=1)
    except (Exception, SystemExit) as error:
        raise RuntimeError(f"cocotb run failed: {error}") from error
    if not xml.exists():
        raise RuntimeError(f"cocotb wrote no results ({xml})")
    tests, failed = get_results(xml)
    if tests == 0:
        raise RuntimeError("cocotb ran no test")
    return tests, failed
