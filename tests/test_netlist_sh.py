"""scripts/netlist.sh fails on what is a failure: a good leaf netlists (xschem exits 0 and writes its subcircuit);
a missing schematic, a symbol that xschem does not find, an exit code other than 0 and a netlist without the
subcircuit line each stop the script with a message (the last two from a stand-in xschem on PATH)."""
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "netlist.sh"
LEAF = ROOT / "blocks" / "rx_restore" / "rx_restore.sch"


def run(out, *sch, env=None):
    return subprocess.run([str(SCRIPT), str(out), *map(str, sch)], capture_output=True, text=True, cwd=ROOT,
                          env=env)


def stub_env(tmp_path, body):
    """An environment whose xschem is a shell stand-in running body (the script's arguments in "$@")."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    stub = bin_dir / "xschem"
    stub.write_text("#!/usr/bin/env bash\n" + body + "\n")
    stub.chmod(0o755)
    return dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}")


def test_a_good_leaf_netlists(tmp_path):
    done = run(tmp_path, LEAF)
    assert done.returncode == 0, done.stderr
    assert "**.subckt rx_restore in out vdd vss" in (tmp_path / "rx_restore.spice").read_text()


def test_a_missing_schematic_fails(tmp_path):
    done = run(tmp_path, tmp_path / "nosuch.sch")
    assert done.returncode != 0 and "xschem exited 1" in done.stderr


def test_a_missing_symbol_fails(tmp_path):
    sch = tmp_path / "src" / "rx_restore.sch"
    sch.parent.mkdir()
    sch.write_text(LEAF.read_text().replace("{nfet.sym}", "{nosuch_fet.sym}"))
    done = run(tmp_path / "out", sch)
    assert done.returncode != 0 and "found no symbol" in done.stderr and "nosuch_fet" in done.stderr


def test_an_exit_code_other_than_0_fails_even_with_a_netlist(tmp_path):
    # the stand-in writes a good netlist where -o and -N point, then exits 10
    env = stub_env(tmp_path, 'o=""; n=""; while [ $# -gt 0 ]; do case "$1" in -o) o=$2; shift;; -N) n=$2; shift;; '
                             'esac; shift; done; printf "**.subckt rx_restore in out vdd vss\\n**.ends\\n" > "$o/$n"; '
                             'exit 10')
    done = run(tmp_path / "out", LEAF, env=env)
    assert done.returncode != 0 and "xschem exited 10" in done.stderr


def test_exit_0_without_the_subcircuit_fails(tmp_path):
    env = stub_env(tmp_path, "exit 0")
    done = run(tmp_path / "out", LEAF, env=env)
    assert done.returncode != 0 and "wrote no subcircuit rx_restore" in done.stderr
