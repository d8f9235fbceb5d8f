"""iref's value, read by halswing/deck.py from benches/lib/iref.sp (its one place), and its form in the decks."""
import pytest

from halswing import deck


def test_iref_is_the_file_value_and_keeps_its_form_in_the_decks():
    assert deck.IREF_BENCH == deck.read_iref(deck.IREF_FILE) == 10e-6
    assert deck.IREF == deck.IREF_BENCH * deck.iref_scale()  # the tests run without $SIGNOFF_IREF_SCALE: scale 1
    assert f"{deck.IREF:.4g}" == "1e-05" and f"{deck.IREF / 2:.4g}" == "5e-06"  # as the decks print it


@pytest.mark.parametrize("value, amps", [("10u", 10e-6), ("20u", 20e-6), ("2.5u", 2.5e-6), ("1e-5", 1e-5),
                                         ("10e-6", 10e-6), ("0.01m", 1e-5), ("10U", 10e-6)])
def test_iref_value_known_answers(value, amps):
    text = f"* a comment\n.param iref_bench={value}\n"
    assert deck.iref_value(text) == pytest.approx(amps, rel=1e-12, abs=0)


def test_iref_value_reads_its_own_file(tmp_path):
    path = tmp_path / "iref.sp"
    path.write_text("* the bench's reference current\n.param iref_bench=20u\n")
    assert deck.read_iref(path) == pytest.approx(20e-6, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["* no value here\n", ".param iref=10u\n", ".param iref_bench=\n",
                                  ".param iref_bench=ten\n", ".param iref_bench=10x\n", ".param iref_bench=10uA\n",
                                  ".param iref_bench=-10u\n", ".param iref_bench=0\n", ".param iref_bench=1e-5u\n",
                                  ".param iref_bench=10u\n.param iref_bench=20u\n", ".param iref_bench={10u}\n"])
def test_a_missing_or_garbled_iref_fails(text):
    with pytest.raises(ValueError):
        deck.iref_value(text)


def test_a_missing_iref_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        deck.read_iref(tmp_path / "iref.sp")


@pytest.mark.parametrize("text, scale", [("1", 1.0), ("0.5", 0.5), ("0.35", 0.35), (".25", 0.25), ("2", 2.0),
                                         ("0.75", 0.75), ("3.", 3.0), (" 0.5\n", 0.5)])
def test_iref_scale_known_answers(text, scale):
    assert deck.iref_scale({deck.IREF_SCALE_VAR: text}) == pytest.approx(scale, rel=1e-12, abs=0)


def test_iref_scale_absent_is_one():
    assert deck.iref_scale({}) == 1.0
    assert deck.iref_scale({"SIGNOFF_WIRE_SCALE": "2"}) == 1.0  # another run parameter is not the scale


@pytest.mark.parametrize("text", ["", " ", "half", "0", "0.0", "-0.5", "+0.5", "5e-1", "0.5u", "1/2", "0,5", "0.5.1",
                                  "nan", "inf"])
def test_a_garbled_iref_scale_fails(text):
    with pytest.raises(ValueError, match="SIGNOFF_IREF_SCALE"):
        deck.iref_scale({deck.IREF_SCALE_VAR: text})


@pytest.mark.parametrize("text, amps", [("0.5", "5e-06"), ("0.35", "3.5e-06"), ("0.25", "2.5e-06"), ("1", "1e-05")])
def test_a_run_scale_reaches_every_user_of_iref(tmp_path, text, amps):
    """A fresh interpreter with $SIGNOFF_IREF_SCALE set: deck.IREF, the block simulations' half (blocks.IREF_HALF)
    and the lane deck's source line all take the product; a garbled value stops the import."""
    import os
    import subprocess
    import sys
    code = ("from halswing import deck, blocks; print(f'{deck.IREF:.4g} {blocks.IREF_HALF:.4g}')")
    env = {**os.environ, deck.IREF_SCALE_VAR: text}
    done = subprocess.run([sys.executable, "-c", code], cwd=deck.ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    full, half = done.stdout.split()
    assert full == amps and float(half) == pytest.approx(float(amps) / 2, rel=1e-9)
    env[deck.IREF_SCALE_VAR] = "half"
    done = subprocess.run([sys.executable, "-c", code], cwd=deck.ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_IREF_SCALE" in done.stderr
