"""cocotb test of bench logic on tb_prbs: the RTL generator's first 127 serial bits after reset, through the 8:4
serialiser, equal halswing.measure.prbs7(127) (x^7 + x^6 + 1 from 0x7F, the project's bit order)."""
from __future__ import annotations

import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge

from halswing import measure


@cocotb.test()
async def prbs7_first_bits(dut):
    out = Path(os.environ["HALSWING_LOGIC_RESULTS"])

    def check(name, ok, detail=""):
        with out.open("a") as fh:
            fh.write(json.dumps({"case": "prbs7", "check": name, "ok": bool(ok), "detail": str(detail)}) + "\n")

    dut.rst.value = 1
    for _ in range(6):
        await RisingEdge(dut.tick)
    dut.rst.value = 0
    words = []
    for _ in range(24):
        await RisingEdge(dut.tick)
        v = dut.txcap.value
        if not v.is_resolvable:
            raise RuntimeError(f"txcap unknown: {v}")
        words.append([(int(v) >> j) & 1 for j in range(8)])
    stream = np.array(words, np.uint8).reshape(-1)
    # before the first word the serialiser sends its reset zeros; the sequence starts at the first 1 (0x7F: 1111111)
    ones = np.nonzero(stream)[0]
    start = int(ones[0]) if len(ones) else -1
    want = measure.prbs7(127)
    got = stream[start:start + 127] if start >= 0 else np.zeros(0, np.uint8)
    check("the generator's first 127 serial bits equal measure.prbs7(127)",
          len(got) == 127 and bool(np.all(got == want)),
          f"from serial bit {start}: {''.join(map(str, got[:21]))}... want {''.join(map(str, want[:21]))}...")
    check("the sequence starts on a word boundary after reset", start >= 0 and start % 8 == 0, f"bit {start}")
