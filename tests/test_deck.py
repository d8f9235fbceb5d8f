"""iref's value, read by halswing/deck.py from benches/lib/iref.sp (its one place), and its form in the decks."""
import pytest

from halswing import deck


def test_iref_is_the_file_value_and_keeps_its_form_in_the_decks():
    assert deck.IREF == deck.read_iref(deck.IREF_FILE) == 10e-6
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
