import pytest

from antalon import record
from antalon.record import RunError

DIVIDER = """* divider
vvdd vdd 0 {vdd}
r1 vdd middle 1k
r2 middle 0 3k
.control
set num_threads=1
op
let middle_v = v(middle)
echo "middle_v = $&middle_v"
.endc
.end
"""


def test_known_answer_at_two_corners(tmp_path):
    deck = tmp_path / "divider.spice"
    deck.write_text(DIVIDER)
    assert record.run(deck, "tt", tmp_path / "tt")["middle_v"] == pytest.approx(0.75 * 1.8, rel=1e-6)
    assert record.run(deck, "ss_cold", tmp_path / "ss")["middle_v"] == pytest.approx(0.75 * 1.71, rel=1e-6)


def test_failed_and_silent_runs_fail(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(DIVIDER.replace("r2 middle 0 3k", "r2 middle 0 3k\nx1 middle 0 no_such_cell"))
    with pytest.raises(RunError):
        record.run(broken, "tt", tmp_path / "broken")
    silent = tmp_path / "silent.spice"
    silent.write_text(DIVIDER.replace('echo "middle_v = $&middle_v"\n', ""))
    with pytest.raises(RunError):
        record.run(silent, "tt", tmp_path / "silent")


def test_includes_are_inlined_and_a_title_is_required(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "inner.spice").write_text("r3 a b $ROOT/value\n")
    outer = tmp_path / "outer.spice"
    outer.write_text("* outer\n.include $ROOT/spice/inner.spice\n")
    assert record.inline(outer, tmp_path) == ["* outer", f"r3 a b {tmp_path}/value"]
    assert record.inline(outer, tmp_path, skip={"inner"}) == ["* outer"]
    untitled = tmp_path / "untitled.spice"
    untitled.write_text("vvdd vdd 0 1\n")
    with pytest.raises(RunError):
        record.compose(untitled, "tt")


def test_figures_read_and_missing_or_garbled_fail():
    text = "x = 1\nsw_pre_ohm = 4.2e2\nslope_1_v_per_s = 5e3\ncount                =  1.350000e+02 from= 0\n"
    assert record.figures(text, ("sw_pre_ohm", "slope_", "count"), "deck") == {
        "sw_pre_ohm": 420.0, "slope_1_v_per_s": 5000.0, "count": 135.0}
    with pytest.raises(RunError, match="missing follower_gm_us"):
        record.figures(text, ("sw_pre_ohm", "follower_gm_us"), "deck")
    with pytest.raises(RunError, match="unparsed"):
        record.figures("sw_pre_ohm = 4.2.1\n", ("sw_pre_ohm",), "deck")
    with pytest.raises(RunError, match="not a number"):
        record.figures("sw_pre_ohm = nan\n", ("sw_pre_ohm",), "deck")
    with pytest.raises(RunError, match="twice"):
        record.figures("sw_pre_ohm = 1\nsw_pre_ohm = 2\n", ("sw_pre_ohm",), "deck")


def test_decks_run_side_by_side_and_a_failed_deck_fails(tmp_path):
    decks = {name: DIVIDER.replace("vvdd vdd 0 {vdd}", f"vvdd vdd 0 {level}") for name, level in (("one", 1), ("two", 2))}
    texts = record.run_decks(decks, tmp_path, cores=1)
    assert record.figures(texts["one"], ("middle_v",), "one")["middle_v"] == pytest.approx(0.75)
    assert record.figures(texts["two"], ("middle_v",), "two")["middle_v"] == pytest.approx(1.5)
    broken = {"broken": DIVIDER.replace("vvdd vdd 0 {vdd}", "vvdd vdd 0 1\nx1 middle 0 no_such_cell")}
    with pytest.raises(RunError):
        record.run_decks(broken, tmp_path)
