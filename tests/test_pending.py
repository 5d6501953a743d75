# Rows of signoff/pending that list the known misses of the project's own checks

import pytest

from keldyn.checks import pending


def test_rows_take_their_check_only(tmp_path):
    path = tmp_path / "pending"
    path.write_text("keldyn:spec:row  a signoff row\nrouted_load:u_a/pair/*  listed\npin_access:x  other\n")
    assert pending.rows(path, "routed_load") == {"u_a/pair/*": "listed"}


def test_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("routed_load:u_a/pair/*\n")
    with pytest.raises(ValueError, match="needs an item and a reason"):
        pending.rows(path, "routed_load")


@pytest.mark.parametrize("order", [1, -1])
def test_judge_in_both_orders(order):
    misses = [("u_a/pair/typ", "a"), ("u_b/pair/typ", "b")][::order]
    unlisted, known, stale = pending.judge(misses, {"u_a/pair/*": "r", "u_c/*": "r"})
    assert unlisted == [("u_b/pair/typ", "b")]
    assert known == [("u_a/pair/typ", "a")]
    assert stale == ["u_c/*"]
