import shutil
from pathlib import Path

import pytest

from mahclk import wireload

CASES = Path(__file__).parent / "cases" / "wireload"
LIMITS = CASES / "limits.toml"
CONFIG = CASES / "config.toml"


def build(runs=("single", "double")):
    rows, corners, default_wire = wireload.read_rows(LIMITS, CONFIG)
    found = wireload.find_runs([CASES / run for run in runs], corners, default_wire)
    return wireload.report(found, rows, corners)


def row_line(text, name, corner):
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [name] and corner in words:
            return words
    raise AssertionError(f"no line for {name} at {corner}")


def test_rows_and_corners_from_both_files():
    rows, corners, default_wire = wireload.read_rows(LIMITS, CONFIG)
    assert [row.name for row in rows] == ["ring_high_edge", "half_rate_duty", "logic_bench", "lock_window"]
    assert rows[-1].own and not rows[0].own
    assert corners == ["tt", "ss_hot"]
    assert default_wire == {"tt": 1.0, "ss_hot": 1.0}


def test_margin_on_each_side():
    rows, _, _ = wireload.read_rows(LIMITS, CONFIG)
    high_edge, duty = rows[0], rows[1]
    assert high_edge.margin(8.6332) == pytest.approx(2.6332)
    assert duty.margin(50.644) == pytest.approx(1.356)
    assert duty.margin(47.0) == pytest.approx(-1.0)
    assert duty.margin(None) is None


def test_folders_give_corner_and_wire():
    default = {"tt": 1.0, "ss_hot": 1.0}
    assert wireload.corner_wire("ss_hot", ["tt", "ss_hot"], default) == ("ss_hot", 1.0)
    assert wireload.corner_wire("ss_hot_wire_2.0", ["tt", "ss_hot"], default) == ("ss_hot", 2.0)
    assert wireload.corner_wire("tt_temp_-40.0", ["tt", "ss_hot"], default) is None
    assert wireload.corner_wire("ff_cold", ["tt", "ss_hot"], default) is None


def test_report_gives_both_wires_and_the_move():
    text, missed, unmeasured = build()
    words = row_line(text, "ring_high_edge", "tt")
    assert words[words.index("tt") + 1:words.index("tt") + 6] == ["8.633", "6.9", "2.633", "0.9", "-1.73"]
    # a row missed at wire = 2 is listed, a stretch row is not
    assert [(row.name, corner) for row, corner, _ in missed] == [("ring_high_edge", "ss_hot")]
    assert "ring_high_edge at ss_hot: 5.9 GHz against >= 6." in text


def test_a_failed_bench_is_recorded_not_dropped():
    text, _, unmeasured = build()
    assert [(row.name, corner, why) for row, corner, why in unmeasured] == \
        [("lock_window", "ss_hot", "not printed (bench failed)")]
    assert "lock_window: ss_hot: not printed (bench failed)" not in text
    assert "lock_window at ss_hot: not printed (bench failed)." in text


def test_other_crossings_in_a_folder_are_not_read_as_wire():
    text, _, _ = build()
    assert "99" not in row_line(text, "ring_high_edge", "tt")


def test_benches_that_wire_does_not_reach_say_why():
    text, _, _ = build()
    assert "- logic_bench: the logic bench runs the controller's RTL" in text


def test_each_figure_names_its_run():
    text, _, _ = build()
    assert "`signoff run signoff/mahclk.toml` on commit 0000000, 2026-12-22" in text
    assert "`signoff sim signoff/mahclk.toml ring --at wire=2` on commit 0000000, 2026-12-22, tree not clean" \
        in text
    assert row_line(text, "ring_high_edge", "tt")[-2:] == ["[1],", "[2]"]


def test_a_folder_without_its_stamp_is_refused(tmp_path):
    shutil.copytree(CASES / "double", tmp_path / "double")
    rows, corners, default_wire = wireload.read_rows(LIMITS, CONFIG)
    with pytest.raises(wireload.WireloadError, match="no stamp"):
        wireload.find_runs([tmp_path / "double"], corners, default_wire)
    assert wireload.main(["report", "--runs", str(tmp_path / "double"), "--out", str(tmp_path / "out.rst"),
                          "--limits", str(LIMITS), "--config", str(CONFIG)]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_an_unread_stamp_line_is_refused(tmp_path):
    shutil.copytree(CASES / "double", tmp_path / "double")
    (tmp_path / "double.run").write_text((CASES / "double.run").read_text() + "wire: 2\n")
    with pytest.raises(wireload.WireloadError, match="unread line"):
        wireload.read_stamp(tmp_path / "double")


def test_a_stamp_lacking_a_key_is_refused(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run.run").write_text("command = x\ncommit = 0000000\nclean = 1\n")
    with pytest.raises(wireload.WireloadError, match="lacks date"):
        wireload.read_stamp(tmp_path / "run")


def test_the_same_bench_twice_is_refused():
    rows, corners, default_wire = wireload.read_rows(LIMITS, CONFIG)
    with pytest.raises(wireload.WireloadError, match="in both"):
        wireload.find_runs([CASES / "single", CASES / "single"], corners, default_wire)


def test_the_page_says_it_was_generated(tmp_path):
    out = tmp_path / "wireload.rst"
    assert wireload.main(["report", "--runs", str(CASES / "single"), str(CASES / "double"), "--out", str(out),
                          "--limits", str(LIMITS), "--config", str(CONFIG)]) == 0
    assert out.read_text().startswith(".. generated by python3 -m mahclk.wireload report")


def test_the_ring_headroom_beyond_the_doubled_loads():
    text, _, _ = build()
    assert ("- tt: the doubled loads slow the ring's top to 0.799 of its speed at wire = 1, and ring_high_edge "
            "holds while it keeps at least 0.870 of its speed at wire = 2 (0.695 of its speed at wire = 1).") in text


# the parameter copy names the stamped run

def test_params_copy_names_the_stamped_run(tmp_path):
    from mahclk.params.__main__ import run_command
    run = tmp_path / "mahclk"
    run.mkdir()
    assert run_command(run, "tt") == "signoff sim signoff/mahclk.toml model --corner tt"
    (tmp_path / "mahclk.run").write_text("command = signoff run signoff/mahclk.toml\ncommit = 0000000\n"
                                         "clean = 1\ndate = 2026-12-22\n")
    assert run_command(run, "ss_hot") == "signoff run signoff/mahclk.toml, bench model at ss_hot"
    (tmp_path / "mahclk.run").write_text("command = signoff run\n")
    with pytest.raises(wireload.WireloadError):
        run_command(run, "tt")
