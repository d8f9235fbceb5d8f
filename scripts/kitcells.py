#!/usr/bin/env python3
"""Writes the kit's standard cells that the benches use as sources, ready for ngspice (halswing/sim/kit.py does the
work; the Makefile's kit target runs this into build/kit/).

    python3 scripts/kitcells.py OUT.spice INVx2_ASAP7_75t_R [CELL ...]
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from halswing.sim import kit  # noqa: E402


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    try:
        kit.write(argv[1], argv[2:])
    except (RuntimeError, ValueError) as error:
        raise SystemExit(f"kitcells.py: {error}") from None


if __name__ == "__main__":
    main(sys.argv)
