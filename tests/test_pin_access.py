# Pin access check

from pathlib import Path

import pytest

from keldyn.checks import pin_access
from keldyn.checks.pin_access import CheckError, Figure, Grid, Place

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pin_access"

# Metal1 tracks every 480 DBU in y and Metal2 tracks every 420 DBU in x, the first at one pitch
GRIDS = {"Metal1": [Grid(480, 100, 480)], "Metal2": [Grid(420, 100, 420)]}


def figures(report):
    return {(key.pin, key.orient): value for key, value in pin_access.counts(report).items()}


# Counting on tracks

@pytest.mark.parametrize("points, expected", [
    # y = 960 and 1440 lie on Metal1 tracks, x = 1000 on none
    ([("Metal1", 1000, 960), ("Metal1", 1000, 1440)], (2, 0)),
    ([("Metal1", 1000, 960)], (1, 0)),
    # x = 840 and 1260 lie on Metal2 tracks, y = 1000 on none
    ([("Metal2", 840, 1000), ("Metal2", 1260, 1000)], (0, 2)),
    ([("Metal2", 840, 1000)], (0, 1)),
])
def test_two_points_on_one_layer_pass_and_one_fails(points, expected):
    counted = pin_access.count(points, GRIDS)
    assert counted == expected
    assert pin_access.passes(*counted) == (max(expected) == 2)


@pytest.mark.parametrize("point", [("Metal1", 1000, 961), ("Metal1", 1000, 959), ("Metal2", 841, 1000),
                                   ("Metal2", 839, 1000)])
def test_a_point_one_dbu_off_the_track_does_not_count(point):
    assert pin_access.count([point], GRIDS) == (0, 0)


def test_a_point_outside_the_pattern_does_not_count():
    # Tracks at 480 to 480 + 99 * 480 = 48000: 0 and 48480 lie on the pitch but on no track
    grid = Grid(480, 100, 480)
    assert grid.holds(480) and grid.holds(48000)
    assert not grid.holds(0) and not grid.holds(48480)


def test_a_pin_with_points_on_both_layers_passes_on_either():
    # One point on a Metal1 track and one on a Metal2 track are not two on one layer
    assert not pin_access.passes(1, 1)
    assert pin_access.passes(2, 0) and pin_access.passes(0, 2)


@pytest.mark.parametrize("placements, expected", [
    # Each layer's least comes from a different placement; both placements pass on one layer
    ([(3, 0), (1, 2)], Figure(1, 0, 0, 2)),
    ([(1, 2), (3, 0)], Figure(1, 0, 0, 2)),
    # (0, 1) misses, (2, 0) does not
    ([(2, 0), (0, 1)], Figure(0, 0, 1, 2)),
    ([(0, 1), (2, 0)], Figure(0, 0, 1, 2)),
])
def test_least_takes_each_layer_over_placements_in_either_order(placements, expected):
    assert pin_access.least(placements) == expected


def test_least_of_no_placement_fails():
    with pytest.raises(CheckError):
        pin_access.least([])


# Reading reports

def test_sweep_report_counts_and_misses():
    report = pin_access.parse(CASES / "sweep.txt", "sweep")
    assert figures(report) == {("A", "R0"): (2, 0), ("Q", "R0"): (0, 2), ("A", "MX"): (1, 0), ("Q", "MX"): (0, 0)}
    found = pin_access.misses("platform", pin_access.counts(report), report.blocked)
    assert [key for key, _ in found] == ["platform/kd_dyn_inv_1/A/MX/1/0", "platform/kd_dyn_inv_1/Q/MX/1/0"]
    assert found[0][1] == ("kd_dyn_inv_1 A alone on the platform's tracks, MX at site 1 of row 0: "
                           "1 on Metal1 tracks, 0 on Metal2 tracks")
    assert found[1][1].endswith(", no access point")
    assert pin_access.summary(pin_access.counts(report)) == {("kd_dyn_inv_1", "A"): Figure(1, 0, 1, 2),
                                                             ("kd_dyn_inv_1", "Q"): Figure(0, 0, 1, 2)}


def test_block_report_counts_on_its_own_tracks():
    report = pin_access.parse(CASES / "block.txt", "block")
    counted = pin_access.counts(report)
    assert figures(report) == {("A", "R0"): (2, 2), ("D", "MX"): (1, 1)}
    assert pin_access.misses("block", counted) == [
        ("block/u_lat0/D", "sg13g2_dllr_1 D in the block, u_lat0 (MX): 1 on Metal1 tracks, 1 on Metal2 tracks")]


def test_missing_report_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        pin_access.parse(tmp_path / "sweep.txt", "sweep")


def test_empty_report_fails(tmp_path):
    (tmp_path / "sweep.txt").write_text("")
    with pytest.raises(CheckError, match="empty"):
        pin_access.parse(tmp_path / "sweep.txt", "sweep")


def test_garbled_report_fails_at_its_line():
    with pytest.raises(CheckError, match=r"garbled.txt:8: unreadable line"):
        pin_access.parse(CASES / "garbled.txt", "sweep")


def test_report_without_its_end_line_fails():
    with pytest.raises(CheckError, match="end line"):
        pin_access.parse(CASES / "truncated.txt", "sweep")


def test_report_of_the_other_mode_fails():
    with pytest.raises(CheckError, match="header"):
        pin_access.parse(CASES / "block.txt", "sweep")


@pytest.mark.parametrize("drop, message", [("grid Metal2", "no tracks on Metal2"), ("pin ", "before its pin line")])
def test_report_without_a_section_fails(tmp_path, drop, message):
    lines = (CASES / "sweep.txt").read_text().splitlines()
    (tmp_path / "sweep.txt").write_text("\n".join(line for line in lines if not line.startswith(drop)) + "\n")
    with pytest.raises(CheckError, match=message):
        pin_access.parse(tmp_path / "sweep.txt", "sweep")


def test_a_pin_reported_twice_fails(tmp_path):
    lines = (CASES / "sweep.txt").read_text().splitlines()
    (tmp_path / "sweep.txt").write_text("\n".join([*lines[:4], lines[3], *lines[4:]]) + "\n")
    with pytest.raises(CheckError, match="twice"):
        pin_access.parse(tmp_path / "sweep.txt", "sweep")


def test_a_sweep_that_lacks_a_placement_fails():
    keys = [Place(f"cell_{pin}", "cell", pin, orient, site, 0)
            for pin in ("A", "Q") for orient in ("R0", "MX") for site in (0, 1)]
    pin_access.check_sweep(keys, ["cell"], ["R0", "MX"])
    with pytest.raises(CheckError, match="same placements"):
        pin_access.check_sweep(keys[1:], ["cell"], ["R0", "MX"])
    with pytest.raises(CheckError, match="lacks placements"):
        pin_access.check_sweep([key for key in keys if (key.orient, key.site) != ("MX", 1)], ["cell"], ["R0", "MX"])
    with pytest.raises(CheckError, match="no pin of other"):
        pin_access.check_sweep(keys, ["cell", "other"], ["R0", "MX"])


# OpenROAD

def test_openroad_that_fails_is_a_failure(tmp_path):
    job = pin_access.Job("broken", "neither", ())
    with pytest.raises(CheckError, match="exited with 1"):
        pin_access.run(job, tmp_path, 60)


def test_openroad_that_overruns_is_a_failure(tmp_path):
    job = pin_access.Job("slow", "sweep", ())
    with pytest.raises(CheckError, match="did not finish"):
        pin_access.run(job, tmp_path, 0.01)


def test_one_cell_alone_on_the_block_tracks(tmp_path, capsys):
    assert pin_access.main(["--tracks", "block", "--no-block", "--cells", "kd_dyp_inv_1",
                            "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "0 misses" in printed
    report = pin_access.parse(tmp_path / "alone.txt", "sweep")
    assert {key.orient for key in report.points} == set(pin_access.ORIENTS)
    assert all(pin_access.passes(*value) for value in pin_access.counts(report).values())
