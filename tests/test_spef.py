# SPEF reader and the RC networks written from it for the block bench

import pytest

from keldyn import spef

CASE = "tests/cases/spef/pair.spef"


def test_totals_match_the_caps():
    """Hand sum of tests/cases/spef/pair.spef: np_q has 0.4 + 0.3 + 0.6 fF to ground and 0.1 fF to
    each of np_q_n and sel, 1.5 fF in all, as its *D_NET line states."""
    parsed = spef.read(CASE)
    net = parsed.net("np_q")
    assert net.total == pytest.approx(1.5e-15)
    assert net.ground() == pytest.approx(1.3e-15)
    assert sum(value for _, _, value in net.caps) == pytest.approx(net.total)
    assert parsed.coupling("np_q", "np_q_n") == pytest.approx(0.1e-15)
    assert parsed.coupling("np_q", "sel") == pytest.approx(0.1e-15)
    assert net.pins == {"u_p:A": ("I", "kd_dyp_inv_1"), "u_n:Q": ("O", "kd_dyn_inv_1")}
    assert net.res == [("u_n:Q", "np_q:8", 40.5), ("np_q:8", "u_p:A", 42.0)]


def test_spice_joins_chosen_nets_and_grounds_the_rest():
    text = spef.spice(spef.read(CASE), ["np_q", "np_q_n"], "* first line")
    lines = text.splitlines()
    assert lines[0] == "* first line"
    assert "Rnp_q_1 u_n__Q np_q__8 40.5" in lines
    # Coupling between the two chosen nets once, between their nodes; to sel, to ground
    couplings = [line for line in lines if line.startswith("C") and "np_q_n__9" in line and "np_q__8" in line]
    assert couplings == ["Cnp_q_4 np_q__8 np_q_n__9 1e-16"]
    assert "Cnp_q_5 u_p__A 0 1e-16" in lines
    # The zero coupling is left out
    assert not any(line.startswith("Cnp_q_6 ") for line in lines)


@pytest.mark.parametrize("change, message", [
    (("1 *4:A 0.0004", "1 *4:A 0.0004 extra words"), "line not understood"),
    (("*D_NET *2 0.0012", "*D_NET *9 0.0012"), "not in the name map"),
    (("*C_UNIT 1 PF", "*C_UNIT 1 PARSEC"), "unreadable unit"),
])
def test_garbled_lines_fail(tmp_path, change, message):
    text = open(CASE).read().replace(*change)
    path = tmp_path / "bad.spef"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        spef.read(path)


def test_net_without_end_fails(tmp_path):
    path = tmp_path / "cut.spef"
    path.write_text(open(CASE).read().rsplit("*END", 1)[0])
    with pytest.raises(ValueError, match="has no \\*END"):
        spef.read(path)


def test_missing_file_and_net_fail(tmp_path):
    with pytest.raises(ValueError, match="no SPEF file"):
        spef.read(tmp_path / "none.spef")
    with pytest.raises(ValueError, match="not in the SPEF"):
        spef.spice(spef.read(CASE), ["np_q", "nokit_net"], "*")
