"""scripts/datasheet.py and halswing/plots.py: the datasheet from a made-up run folder (tests/cases/datasheet) with
known figures, a missing file and a garbled line failing, the eyes folded from a lane record with a known delay, the
training trace, the bathtub's agreement with its bench, the README's table, and the register map against the RTL
read after reset in Icarus."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet as ds  # noqa: E402
from halswing import lane, plots  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"
LIMITS = ROOT / "signoff" / "halswing.limits.toml"
RUN = "a made-up run of the tests"


def copy_case(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    return run


def make(tmp_path, run, *extra):
    out = tmp_path / "docs" / "datasheet.md"
    ds.main([str(run), "--run", RUN, "--out", str(out), "--limits", str(LIMITS), "--pending", str(run / "pending"),
             *extra])
    return out.read_text()


def row(text, start):
    hits = [line for line in text.splitlines() if line.startswith(start)]
    assert len(hits) == 1, (start, hits)
    return [c.strip() for c in hits[0].strip("|").split("|")]


def test_known_figures_in_their_places(tmp_path):
    text = make(tmp_path, copy_case(tmp_path))
    assert RUN in text.splitlines()[2]
    # sampling margins: tt and tt with doubled wires printed, ss's log has none of them: "-" (never 0 or blank)
    cells = row(text, "| ck_flop_after_ps:")
    assert cells[1:] == ["50", "-", "-", "44", "-", "-"]
    assert row(text, "| ckb_flop_before_ps:")[1:] == ["82", "-", "-", "-", "-", "-"]
    assert row(text, "| ck_high_mean_ps:")[1:4] == ["115", "-", "-"]
    # the results table is results_table's, from values.csv
    assert row(text, "| eye_width |")[3:5] == ["0.9", "0.45"]
    # energy: the split sorted by the larger share first, the sum, the lane against the full-swing inverter
    lines = text.splitlines()
    first = [k for k, line in enumerate(lines) if line.startswith("| tx_drv_drive |")][0]
    assert lines[first + 1].startswith("| rx_buf |") and lines[first + 2].startswith("| rx_amp |")
    # each block over the whole pattern (its share of the row energy's 31.4 fJ), with doubled wires, and over the
    # PRBS7 bits alone (its share of their 33.6 fJ)
    assert row(text, "| sum of the blocks |")[2:] == ["15.98", "50.9 %", "19.25", "17.8", "53.0 %"]
    assert row(text, "| tx_drv_drive |")[2:] == ["7.12", "22.7 %", "7.73", "8.9", "26.5 %"]
    assert row(text, "| rx_buf |")[2:] == ["5.05", "16.1 %", "7.72", "5.1", "15.2 %"]
    assert row(text, "| rx_amp |")[1] == "rx_amp (data)" and row(text, "| rx_buf |")[1] == "rx_databuf (data)"
    assert row(text, "| load |")[2:] == ["-1.5e-06", "0.0 %", "-6.9e-05", "-1.2e-05", "0.0 %"]  # a few aJ: 0.0 %
    # both patterns side by side: the whole pattern, then its PRBS7 bits alone
    assert row(text, "| at tt, wires as estimated |")[1:] == ["the whole pattern", "its PRBS7 bits alone"]
    assert row(text, "| the lane: one data bit plus")[1:] == ["0.0314", "0.0336"]
    assert row(text, "| of which the data bit")[1:] == ["0.0218", "0.024"]
    assert row(text, "| of which an eighth of the clock path")[1:] == ["0.0096", "0.0096"]
    assert row(text, "| a full-swing inverter on the same channel")[1:] == ["0.06718", "0.1008"]
    assert row(text, "| rising edges a bit |")[1:] == ["0.167 (64 in 383)", "0.251 (64 in 255)"]
    assert row(text, "| the lane against it (low swing / full swing) |")[1:] == ["0.467", "0.333"]
    assert row(text, "| the gain (full swing / low swing) |")[1:] == [
        "2.14x the efficiency of a full-swing link", "3x the efficiency of a full-swing link"]
    assert "0.167 rising edges a bit" in text and "0.251 rising edges a bit" in text
    assert "Ultra-Low Swing CMOS Transceiver for 2.5-D Integrated Systems\" (Section 6)" in text
    # the model's noise and jitter, the aperture, the latency per corner
    assert row(text, "| receiver's input-referred noise")[1:4] == ["0.1904", "-", "-"]
    assert row(text, "| latency from the first checked bit's")[1:4] == ["675", "786", "-"]
    # the flop: its aperture, and flop_setup_ps / flop_hold_ps named as the two halves of one window, not as a setup
    # and a hold time
    assert row(text, "| the flop's aperture (ps)")[1:4] == ["5.973", "-", "-"]  # 5.97266 in tt's log
    before = row(text, "| the half-window the model keeps before the sampling instant (ps)")
    after = row(text, "| the half-window the model keeps after the sampling instant (ps)")
    assert before[1:4] == after[1:4] == ["7.687", "-", "-"]  # 7.68731 in tt's log
    assert "flop_setup_ps; not a setup time" in before[0] and "flop_hold_ps; not a hold time" in after[0]
    assert "| the flop's setup (ps) |" not in text and "| the flop's hold (ps) |" not in text
    # training: the row's time, the codes from bench model; with doubled wires from bench lane
    assert row(text, "| tt | 5.9 |")[2:5] == ["8 / 7", "7 / 5", "trained"]
    assert row(text, "| tt, wires x2 |")[1:3] == ["5.94", "7 / 5"]
    # the report's misses with their open items, and signoff/pending
    assert "Verdict of the run: SIGNOFF OPEN." in text
    assert row(text, "| spec | fail | eye_width |")[4] == "the eye at ss is narrow"
    assert "| spec | fail | prbs_tt |" not in text and "| lock |" not in text
    assert "- `flow`: the logic's flow is not written yet" in text


def test_missing_figures_listed_not_hidden(tmp_path, capsys):
    text = make(tmp_path, copy_case(tmp_path))
    missing = text[text.index("did not find"):]
    for what in ("lane.ck_flop_after_ps at ss", "lane.ckb_flop_before_ps at tt, wires x2",
                 "bench model's log at ss", "plot eye_flop.png", "the bathtub of bit 0 at tt"):
        assert what in missing, what
    assert "lane.ck_flop_edges" not in missing  # the counts beside the margins are shown, not required
    assert "figures missing from the run" in capsys.readouterr().err
    with pytest.raises(ds.DatasheetError):
        make(tmp_path, copy_case(tmp_path / "again"), "--strict")


def test_a_stale_plot_is_removed(tmp_path):
    run = copy_case(tmp_path)
    stale = tmp_path / "docs" / "eye_flop.png"
    stale.parent.mkdir(parents=True)
    stale.write_bytes(b"another run's plot")
    text = make(tmp_path, run)
    assert not stale.exists() and "eye_flop.png)" not in text


def test_missing_inputs_fail(tmp_path):
    run = copy_case(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(ds.DatasheetError):
        make(tmp_path, run)
    assert "no verdict" in make(tmp_path, run, "--no-report")
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(ds.DatasheetError):
        make(tmp_path, run, "--no-report")
    with pytest.raises(ds.DatasheetError):
        make(tmp_path, tmp_path / "nowhere", "--no-report")
    with pytest.raises(ds.DatasheetError):
        make(tmp_path, copy_case(tmp_path / "b"), "--pending", str(tmp_path / "no_pending"))


def edit_tt_lane(run, drop=(), change=None):
    log = run / "spec" / "lane" / "tt" / "command.log"
    lines = [line for line in log.read_text().splitlines() if line.split(" = ")[0] not in drop]
    log.write_text("\n".join(change(line) if change else line for line in lines) + "\n")


def test_energy_of_the_prbs_bits_missing_is_listed(tmp_path):
    # the PRBS7 bits' energy, gain and one block's share absent: "-" in their cells, each listed as missing; the
    # whole pattern's column stays
    run = copy_case(tmp_path)
    edit_tt_lane(run, drop=("energy_prbs_pj_per_bit", "energy_prbs_gain", "energy_prbs_rx_amp_fj"))
    text = make(tmp_path, run)
    assert row(text, "| the lane: one data bit plus")[1:] == ["0.0314", "-"]
    assert row(text, "| the gain (full swing / low swing) |")[1:] == ["2.14x the efficiency of a full-swing link", "-"]
    assert row(text, "| rx_amp |")[5:] == ["-", "-"] and row(text, "| tx_drv_drive |")[5:] == ["8.9", "-"]
    assert row(text, "| sum of the blocks |")[5:] == ["-", "-"]
    missing = text[text.index("did not find"):]
    for what in ("lane.energy_prbs_pj_per_bit at tt", "lane.energy_prbs_gain at tt", "energy_prbs_rx_amp_fj"):
        assert what in missing, what
    # the whole pattern's gain absent: its cell "-", listed
    run = copy_case(tmp_path / "b")
    edit_tt_lane(run, drop=("energy_gain",))
    text = make(tmp_path, run)
    assert row(text, "| the gain (full swing / low swing) |")[1:] == ["-", "3x the efficiency of a full-swing link"]
    assert "lane.energy_gain at tt" in text[text.index("did not find"):]


@pytest.mark.parametrize("name, value", [("energy_prbs_gain", "0.333"), ("energy_gain", "4.27898")])
def test_a_gain_that_disagrees_with_its_energies_fails(tmp_path, name, value):
    # a gain printed upside down (low / full) or from the other column's energies: not the printed ratio
    run = copy_case(tmp_path)
    edit_tt_lane(run, change=lambda line: f"{name} = {value}" if line.startswith(f"{name} = ") else line)
    with pytest.raises(ds.DatasheetError, match=name):
        make(tmp_path, run)


@pytest.mark.parametrize("where, old, new", [
    ("spec/lane/tt/command.log", "ck_high_mean_ps = 115", "ck_high_mean_ps = 11x5"),
    ("spec/values.csv", "eye_width,tt,0.9,UI", "eye_width,tt,nine,UI"),
    ("report.json", '"verdict": "OPEN",', ""),
    ("report.json", '"checks": {', '"checks": {{'),
    ("pending", "flow the logic's", "flow\nthe logic's"),
])
def test_garbled_inputs_fail(tmp_path, where, old, new):
    run = copy_case(tmp_path)
    path = run / where
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(ValueError):
        make(tmp_path, run)


def test_pins_from_the_slice_and_an_unknown_port(tmp_path):
    table = ds.pins_table()
    assert "| txd0..txd3 | TX | in |" in table and "| dtc0..dtc11 |" in table and "| vddc_t | TX | supply |" in table and "| vss_r | RX | ground |" in table
    assert "| sh1..sh3, sh5..sh8 | TX | out |" in table and "| sl1..sl3, sl5..sl8 |" in table
    assert ds.bus_label("x", [1, 2, 3]) == "x1..x3" and ds.bus_label("x", [0, 4]) == "x0, x4"
    fake = tmp_path / "slice.sp"
    fake.write_text(".subckt halswing_slice txd0 txd1 mystery\n+ vss_t\nx1 a b c\n.ends\n")
    with pytest.raises(ds.DatasheetError):
        ds.pins_table(fake)


def test_readme_table_replaced(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# x\n\nRun: an old run.\n| row | limit | unit |\n|---|---|---|\n| a | 1 | V |\n\nbelow\n")
    ds.update_readme(readme, "the new run", "| row | limit | unit |\n|---|---|---|\n| b | 2 | A |")
    text = readme.read_text()
    assert "Run: the new run" in text and "| b | 2 | A |" in text and "| a |" not in text
    assert text.endswith("\nbelow\n") and "an old run" not in text
    readme.write_text("# x\n\nRun: an old run.\n\n| row | limit | unit |\n|---|---|---|\n| a | 1 | V |\nafter\n")
    ds.update_readme(readme, "the new run", "| row | limit | unit |\n|---|---|---|\n| b | 2 | A |")
    assert readme.read_text().splitlines()[2:5] == [
        "Run: the new run (`scripts/results_table.py` on its spec/values.csv; wires x2: every wire load doubled).", "",
        "| row | limit | unit |"] and readme.read_text().endswith("| b | 2 | A |\nafter\n")
    readme.write_text("# x\n\n| row | limit | unit |\n|---|---|---|\n")
    with pytest.raises(ds.DatasheetError):
        ds.update_readme(readme, "r", "| row | limit | unit |")


# --------------------------------------------------------------------------------------------------- plots

def nrz(bits, t_first, ui, delay, step, edge=10e-12, lo=0.3, hi=0.4):
    """A record of bits sent from t_first, one a UI, arriving `delay` later with linear edges `edge` long, each
    centred on t_first + delay + k ui (where bit k begins)."""
    t = np.arange(0.0, t_first + (len(bits) + 8) * ui, step)
    knots_t, knots_v = [0.0], [bits[0]]
    for k in range(1, len(bits)):
        tb = t_first + delay + k * ui
        knots_t += [tb - edge / 2, tb + edge / 2]
        knots_v += [bits[k - 1], bits[k]]
    level = np.interp(t, knots_t, knots_v)
    return t, lo + (hi - lo) * level


def crossings_of(lines, threshold):
    out = []
    for ln in lines:
        s = np.sign(ln[:, 1] - threshold)
        for j in np.nonzero(s[:-1] * s[1:] < 0)[0]:
            x0, x1, y0, y1 = ln[j, 0], ln[j + 1, 0], ln[j, 1], ln[j + 1, 1]
            out.append(x0 + (threshold - y0) * (x1 - x0) / (y1 - y0))
    return np.array(out)


def test_eye_lines_fold_at_the_delay():
    ui = 125e-12
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0] * 8)
    for delay in (30e-12, 80e-12):  # the crossings sit at delay and delay + UI in every 2 UI trace
        t, v = nrz(bits, 2 * ui, ui, delay, 1e-12)
        lines = plots.eye_lines(t, v, ui, 2 * ui + delay, 2 * ui + delay + 48 * ui)
        cross = crossings_of(lines, 0.35)
        got = np.mod(cross - delay * 1e12, ui * 1e12)
        assert np.all(np.minimum(got, ui * 1e12 - got) < 0.6)
        assert 48 <= len(lines) <= 50 and all(ln[:, 0].max() <= 250.0 + 1e-9 for ln in lines)
    with pytest.raises(ValueError):
        plots.eye_lines(t, v, ui, t[-1] + ui, t[-1] + 2 * ui)  # outside the record


def write_lane_run(folder, delays, segments=2, step=2e-12, cut=0.0):
    """Segment folders of a made-up bench lane run: each lane.dat carries its segment's bits (lane.Pattern) at the
    bump and at the flop input, each node `delays[node]` after the mux windows."""
    t_start = 8 * lane.UI
    for k, pattern in enumerate(lane.Pattern().segments(segments)):
        bits = pattern.bits()[0].astype(float)
        nb = -(-len(bits) // 4) * 4
        t_end = t_start + nb * lane.UI + 4 * lane.UI - cut
        t = np.arange(0.0, t_end + step / 2, step)
        cols = [t]
        for node, (lo, hi) in (("bump", (0.30, 0.40)), ("flop", (0.0, 0.7))):
            tt, v = nrz(bits, t_start, lane.UI, delays[node], step, lo=lo, hi=hi)
            cols.append(np.interp(t, tt, v))
        seg = folder / f"segment{k}"
        seg.mkdir(parents=True)
        np.savetxt(seg / "lane.dat", np.column_stack(cols), header="time v(rxpad) v(xdut.xrx.d)", comments="",
                   fmt="%.6e")


def test_lane_eye_known_delay(tmp_path):
    write_lane_run(tmp_path / "tt", {"bump": 200e-12, "flop": 430e-12})
    for node, delay, thr in (("flop", 430e-12, 0.35), ("bump", 200e-12, None)):
        lines = ds.lane_eye(tmp_path / "tt", node, 0.7, thr)
        cross = crossings_of(lines, 0.35)
        got = np.mod(cross - delay * 1e12, lane.UI * 1e12)
        assert np.all(np.minimum(got, lane.UI * 1e12 - got) < 1.5), node
        assert 383 <= len(lines) <= 383 + 4  # the checked bits of both segments, pooled


def test_lane_eye_garbled_or_short_record_fails(tmp_path):
    write_lane_run(tmp_path / "short", {"bump": 200e-12, "flop": 430e-12}, cut=50e-12)
    with pytest.raises(ds.DatasheetError):
        ds.lane_eye(tmp_path / "short", "flop", 0.7, 0.35)
    write_lane_run(tmp_path / "bad", {"bump": 200e-12, "flop": 430e-12})
    dat = tmp_path / "bad" / "segment1" / "lane.dat"
    lines = dat.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    dat.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        ds.lane_eye(tmp_path / "bad", "flop", 0.7, 0.35)
    with pytest.raises(FileNotFoundError):
        ds.lane_eye(tmp_path / "none", "flop", 0.7, 0.35)


def test_trace_series_known_answer():
    trace = [(10.0, 16, "crx-rx", 6, None), (20.0, 0, "drx-rx", 6, None), (30.0, 0, "dtx1-tx", 8, 0),
             (40.0, 0, "dtx1-tx", 0, 5), (40.0, 16, "ctx-tx", 3, 2), (50.0, 0, "rxc-rx", 4, 1)]
    t, codes, errors = plots.trace_series(trace, 0, "tx")
    assert list(t) == pytest.approx([0.03, 0.04]) and list(codes) == [8, 0] and list(errors) == [0, 5]
    t, codes, errors = plots.trace_series(trace, 0, "rx")
    assert list(codes) == [6, 4] and np.isnan(errors[0]) and errors[1] == 1
    assert list(plots.trace_series(trace, 16, "tx")[1]) == [3]
    with pytest.raises(ValueError):
        plots.trace_series(trace, 5, "tx")
    with pytest.raises(ValueError):
        plots.trace_series(list(reversed(trace)), 0, "tx")  # time backwards
    with pytest.raises(ValueError):
        plots.trace_series(trace + [(60.0, 0, "dtx2-tx", 7)], 0, "tx")
    with pytest.raises(ValueError):
        plots.trace_series(trace + [(60.0, 0, "dtx2-tx", 13, 0)], 0, "tx")


def test_plots_write_small_pngs(tmp_path):
    ui = 125e-12
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0] * 8)
    t, v = nrz(bits, 2 * ui, ui, 30e-12, 1e-12)
    lines = plots.eye_lines(t, v, ui, 3 * ui, 40 * ui)
    for path in (plots.plot_eyes([("tt", lines, 0.35), ("ss", lines, None)], ui, tmp_path / "e.png", "eyes", "n"),
                 plots.plot_bathtub([("tt", np.arange(10.0), np.logspace(0, -20, 10), [4.0])], tmp_path / "b.png",
                                    "b"),
                 plots.plot_training([("tt", {"bit 0 tx": (np.array([0.1, 0.2]), np.array([3, 4]),
                                                         np.array([np.nan, 2.0]))})], tmp_path / "t.png", "t")):
        assert path.stat().st_size < 400_000
    plots.side_by_side([tmp_path / "e.png", tmp_path / "b.png"], ["a", "b"], tmp_path / "s.png", "s")
    with pytest.raises(FileNotFoundError):
        plots.side_by_side([tmp_path / "nothing.png"], ["a"], tmp_path / "x.png", "x")
    with pytest.raises(ValueError):
        plots.plot_bathtub([("tt", np.arange(3.0), np.ones(4), [])], tmp_path / "y.png", "y")


def test_bathtub_agrees_with_its_bench_or_fails(tmp_path):
    run = copy_case(tmp_path)
    folder = run / "spec" / "model" / "tt"
    shutil.copy(ROOT / "tests" / "cases" / "params_tt.json", folder / "params.json")
    codes = {str(k): {"tx": 6, "rx": 4} for k in range(18)}  # an open eye on that set (about 0.55 UI)
    (folder / "training.json").write_text(json.dumps({"codes": codes}))
    log = folder / "command.log"
    text = log.read_text()
    log.write_text(text.replace("stat_eye_width_bit0_ui = 0.780618\n", ""))
    t, ber, marks, width = ds.bathtub(ds.Run(run), "tt", folder / "params.json", folder / "training.json")
    assert len(t) == len(ber) and len(marks) == 2 and 0.4 < width < 0.7
    mid = ber[(t > min(marks) - 2) & (t < max(marks) + 2)]
    assert mid.max() < 1e-12 and ber[0] > 1e-3 and ber[-1] > 1e-3  # open at the decision instants, closed at the edges
    for printed, fails in ((width, False), (width + 0.05, True), (width - 0.05, True)):
        log.write_text(text.replace("stat_eye_width_bit0_ui = 0.780618", f"stat_eye_width_bit0_ui = {printed:.6f}"))
        if fails:
            with pytest.raises(ds.DatasheetError):
                ds.bathtub(ds.Run(run), "tt", folder / "params.json", folder / "training.json")
        else:
            ds.bathtub(ds.Run(run), "tt", folder / "params.json", folder / "training.json")


# ------------------------------------------------------------------------------------------------ registers

def test_register_map_matches_the_rtl_after_reset(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is needed to read the registers"
    tb = ROOT / "tests" / "cases" / "datasheet_regs" / "tb_regs.sv"
    out = tmp_path / "tb.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(out), "-s", "tb_regs", *sorted(map(str, (ROOT / "rtl").glob("*.sv"))),
                    str(tb)], check=True, capture_output=True, timeout=120)
    run = subprocess.run([vvp, "-n", str(out)], check=True, capture_output=True, text=True, timeout=120)
    got = {}
    for line in run.stdout.splitlines():
        if line.startswith("REG "):
            _, addr, value = line.split()
            got[int(addr, 16)] = int(value, 16)
    assert sorted(got) == list(range(256))
    want = ds.register_resets()
    assert {a: (got[a], want[a]) for a in want if got[a] != want[a]} == {}
    assert want[0x08] == 0x0808 and want[0x40] == 0x0068 and want[0x90] == 0x6000  # the non-zero ones are in it


def test_eye_plots_from_the_lane_segments(tmp_path):
    run = copy_case(tmp_path)
    write_lane_run(run / "spec" / "lane" / "tt", {"bump": 200e-12, "flop": 430e-12})
    text = make(tmp_path, run)
    for name in ("eye_bump.png", "eye_flop.png"):
        png = tmp_path / "docs" / name
        assert png.is_file() and png.stat().st_size < 400_000
        assert f"]({name})" in text
    missing = text[text.index("did not find"):]
    assert "eye at the flop at ss" in missing and "eye at the flop at tt" not in missing
    assert "no eye at ss, ff" in text


def test_logic_power_a_bit_of_the_bus(tmp_path):
    run = copy_case(tmp_path)
    text = make(tmp_path, run)
    # 12.8 mW / (16 x 8 Gb/s) = 0.1 pJ/bit at slow, 16 mW 0.125 at fast; the slice's 0.0314 beside them
    assert row(text, "| power (mW) |")[1:] == ["12.8", "16"]
    assert row(text, "| a bit of the bus:")[1:] == ["0.1", "0.125"]
    assert row(text, "| the slice's energy a bit at tt")[1:] == ["0.0314", "0.0314"]
    assert row(text, "| the two together")[1:] == ["0.1314", "0.1564"]
    assert "3000 um2, 56 % of its core" in text
    # the fast corner's power missing from bench flow's log: "-" and listed, never 0
    log = run / "spec" / "flow" / "tt" / "command.log"
    log.write_text(log.read_text().replace("power_fast_mw = 16\n", ""))
    text = make(tmp_path, run)
    assert row(text, "| power (mW) |")[1:] == ["12.8", "-"]
    assert row(text, "| a bit of the bus:")[1:] == ["0.1", "-"]
    assert "flow.power_fast_mw" in text[text.index("did not find"):]
    # a garbled figure line fails
    log.write_text(log.read_text().replace("power_slow_mw = 12.8", "power_slow_mw = 12.8.1"))
    with pytest.raises(ValueError):
        make(tmp_path, run)


def test_lane_cost_beside_the_figures_of_before(tmp_path, monkeypatch):
    # six unequal figures of before, one a place: each must land under its own place's column (the constant's order
    # is tt, ss, ff, then each with doubled wires), beside this run's figure read from the lane's logs
    monkeypatch.setattr(ds, "CPU_BEFORE_SHARED_STRING", (1.5, 2.5, 3.5, 4.5, 5.5, 6.5))
    text = make(tmp_path, copy_case(tmp_path))
    assert row(text, "| CPU-s a checked bit (bench lane) |")[1:] == [
        "tt", "ss", "ff", "tt, wires x2", "ss, wires x2", "ff, wires x2"]
    # tt's log prints 1.082 s a checked bit; the other places print none: "-", never 0
    assert row(text, "| this run: cpu_lane_s_per_bit |")[1:] == ["1.082", "-", "-", "-", "-", "-"]
    assert row(text, "| before the group's one string")[1:] == ["1.5", "2.5", "3.5", "4.5", "5.5", "6.5"]
    assert "cpu_lane_s_per_bit at ss" in text[text.index("did not find"):]


def test_lane_cost_figures_of_before_must_match_the_places(monkeypatch):
    monkeypatch.setattr(ds, "CPU_BEFORE_SHARED_STRING", (1.0, 2.0))
    with pytest.raises(ds.DatasheetError):
        ds.lane_cost_section(None)


def test_budget_and_shortfall_rows_from_bench_model(tmp_path):
    run = copy_case(tmp_path)
    # the case's log is of before the bounded budget: its Gaussian form's figures under their names of now
    log = run / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("budget_supply_rx_mv_rms = 10\n", "budget_supply_rx_mv_peak = 14\n"
                                           "budget_gauss_supply_rx_mv_rms = 10\nstat_eye_budget_gauss_width_ui = 0\n"))
    text = make(tmp_path, run)
    # tt's model log prints five of them; ss and ff have no model log: "-" (never 0); a figure missing from tt's log is listed
    assert row(text, "| the budget: supply ripple on the receiver chiplet")[1:5] == ["14", "-", "-",
                                                                                   "model (bench model)"]
    assert row(text, "| the budget's Gaussian form: supply noise on the receiver chiplet")[1:4] == ["10", "-", "-"]
    assert row(text, "| stat_eye_budget_width:")[1:4] == ["0.125", "-", "-"]
    assert row(text, "| stat_eye_budget_gauss_width:")[1:4] == ["0", "-", "-"]
    missing = text[text.index("did not find"):]
    assert "model.budget_worst_f_hz at tt: not printed" in missing
    assert "model.stat_eye_budget_gauss_width_ui at tt" not in missing
    assert row(text, "| the training's shortfall:")[1:4] == ["0.0412", "-", "-"]
    assert "model.stat_eye_shortfall_bit at tt: not printed" in text  # a figure absent from a log that exists


def test_reference_rows_from_bench_model(tmp_path):
    run = copy_case(tmp_path)
    # the case's log is of before the forwarded reference: two of its figures added under their names, unequal
    log = run / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text() + "ref_rx_threshold_dc_mv_per_mv = 0.522694\nref_follow = 0.958\n")
    text = make(tmp_path, run)
    assert row(text, "| the data receiver's threshold a mV of its own chiplet's supply")[1:4] == ["0.5227", "-", "-"]
    assert row(text, "| the threshold a mV of the forwarded reference")[1:4] == ["0.958", "-", "-"]
    missing = text[text.index("did not find"):]
    assert "model.ref_tau_ns at tt: not printed" in missing          # absent from a log that exists: listed
    assert "model.ref_follow at tt" not in missing


def wire2x_ss_lane(run, codes, errors=0, eye=0.5496, margin=21.48):
    folder = run / "spec" / "lane" / "ss_wire_scale_2.0"
    folder.mkdir(parents=True)
    names = ("code_dtc", "code_drc", "code_ctc", "code_crc")
    (folder / "command.log").write_text("".join(f"{n} = {c}\n" for n, c in zip(names, codes)) +
                                        f"bit_errors = {errors}\nbits_checked = 383\neye_width_ui = {eye}\n"
                                        f"least_margin_ps = {margin}\n")


def test_wire2x_ss_note_at_the_codes_of_the_edge_runs(tmp_path):
    # at data 7 / 1, clock 8 / 6 the note stands, with this run's figures (unequal, each in its own place)
    run = copy_case(tmp_path)
    wire2x_ss_lane(run, (7, 1, 8, 6), errors=2, eye=0.61, margin=17.5)
    text = make(tmp_path, run)
    note = [line for line in text.splitlines() if line.startswith("At ss with every wire load doubled")]
    assert len(note) == 1 and "sits at the edge of error" in note[0]
    assert "(data 7 / 1, clock 8 / 6)" in note[0]
    assert "the 2 of 383 bits wrong, the flop-input eye of 0.61 UI and the least sampling margin of 17.5 ps" in note[0]
    assert "What bench lane's figures at ss with every wire load doubled stand for: section 3" in text


@pytest.mark.parametrize("codes", [(7, 2, 8, 6), (1, 7, 6, 8), (8, 6, 7, 1)])
def test_wire2x_ss_note_at_other_codes_claims_no_edge(tmp_path, codes):
    # another receiver code, or the four codes in another order: the note names both sets and claims no run at these
    run = copy_case(tmp_path)
    wire2x_ss_lane(run, codes)
    note = [line for line in make(tmp_path, run).splitlines() if line.startswith("At ss with every wire load doubled")]
    assert len(note) == 1 and "sits at the edge" not in note[0] and "bench lane's stimulus alone" not in note[0]
    assert "this run trained data {} / {}, clock {} / {}".format(*codes) in note[0]
    assert "at data 7 / 1, clock 8 / 6" in note[0] and "none was made at this run's codes" in note[0]


def test_wire2x_ss_note_without_the_lane_there(tmp_path):
    # the case has no lane log at ss with doubled wires: no codes, no claim about them, and the log listed as missing
    text = make(tmp_path, copy_case(tmp_path))
    note = [line for line in text.splitlines() if line.startswith("At ss with every wire load doubled")]
    assert len(note) == 1 and "holds no trained codes of bench lane" in note[0] and "sits at the edge" not in note[0]
    assert "bench lane's log at ss, wires x2" in text[text.index("did not find"):]
