# Routed-load check on a hand-written block

import re
import shutil
from pathlib import Path

import pytest

from keldyn.checks import routed_load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "routed_load"
FEMTO = 1e-15

# SPEF indices of the N-to-P nets in block.spef
INDICES = {"np_0": 16, "np_0_n": 17, "np_1": 18, "np_1_n": 19, "np_i": 20, "np_i_n": 21}

# Whole loads of the case at typ (fF), from block.spef and the P pins' fall_capacitance
WHOLE_TYP = {"np_0": 2.70, "np_0_n": 2.75, "np_1": 2.78, "np_1_n": 2.72, "np_i": 2.70, "np_i_n": 2.68}

# The P pins are 0.1 fF larger at cold than at typ
COLD_EXTRA = 0.1

# Smallest tolerances of tolerances.csv (fF)
PAIR = {"typ": 0.10, "cold": 0.08}
DRIVERS = {"typ": 0.30, "cold": 0.40}

STEP = 0.001


def case(tmp_path, edits=()):
    """A copy of the case with (file, function of its text) edits, as arguments for main."""
    folder = tmp_path / "case"
    shutil.copytree(CASES, folder)
    limits = folder / "limits.toml"
    limits.write_text(limits.read_text().replace("tests/cases/routed_load/", f"{folder}/"))
    for name, edit in edits:
        path = folder / name
        path.write_text(edit(path.read_text()))
    return ["--spef", str(folder / "block.spef"), "--netlist", str(folder / "block.v"), "--limits", str(limits),
            "--tolerances", str(folder / "tolerances.csv")]


def check(arguments, capsys):
    """Exit code and printed lines of the check."""
    code = routed_load.main(arguments)
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    return code, printed.out, printed.err


def substitute(pattern, replacement, count=1, flags=re.M):
    """An edit that must replace the pattern exactly count times."""
    def edit(text):
        changed, found = re.subn(pattern, replacement, text, flags=flags)
        assert found == count, f"{pattern!r} found {found} times"
        return changed
    return edit


def grow(*grown):
    """A SPEF edit adding (net, fF) to each net's own node and to its total."""
    def edit(text):
        for net, femtofarads in grown:
            index = INDICES[net]
            add = femtofarads * 1e-3
            for pattern in (rf"^(\*D_NET \*{index} )(\S+)$", rf"^(\d+ \*{index}:1 )(\S+)$"):
                text, found = re.subn(pattern, lambda match: f"{match[1]}{float(match[2]) + add:.9g}", text,
                                      flags=re.M)
                assert found == 1
        return text
    return edit


def misses(out):
    return [re.sub(r" \(key \S+\)$", "", line.removeprefix("miss: ")) for line in out.splitlines()
            if line.startswith("miss: ")]


# The case as written

def test_case_passes(capsys):
    code, out, _ = check(case_arguments(), capsys)
    assert code == 0
    assert misses(out) == []
    assert len([line for line in out.splitlines() if line.startswith("np_")]) == 12


def case_arguments():
    return ["--spef", str(CASES / "block.spef"), "--netlist", str(CASES / "block.v"), "--limits",
            str(CASES / "limits.toml"), "--tolerances", str(CASES / "tolerances.csv")]


def test_whole_load_against_a_hand_calculation():
    # np_i in block.spef: 0.4 fF at the driver pin, 0.5 fF on the wire, 0.2 fF to np_i_n and 0.1 fF
    # to iq, all counted to ground, and 1.5 fF of fall_capacitance on kd_dyp_inv_1/A at typ
    corners, found, figures, _ = routed_load.run(*case_arguments()[1::2])
    assert corners == ["typ", "cold"]
    assert figures[("np_i", "typ")]["wire"] == pytest.approx((0.4 + 0.5 + 0.2 + 0.1) * FEMTO)
    assert figures[("np_i", "typ")]["pins"] == pytest.approx(1.5 * FEMTO)
    assert figures[("np_i", "typ")]["whole"] == pytest.approx(2.7 * FEMTO)
    assert figures[("np_i", "cold")]["whole"] == pytest.approx(2.8 * FEMTO)
    assert found["np_i"].coupling == pytest.approx(0.2 * FEMTO)
    assert found["np_i_n"].coupling == pytest.approx(0.2 * FEMTO)
    assert found["np_0"].coupling == 0
    for net, whole in WHOLE_TYP.items():
        assert figures[(net, "typ")]["whole"] == pytest.approx(whole * FEMTO)
    assert figures[("np_0", "typ")]["drivers"] == pytest.approx(0.08 * FEMTO)


# Whole load against max_capacitance, the larger of Q and Q_N at each corner

@pytest.mark.parametrize("grown", ["np_i", "np_i_n"])
@pytest.mark.parametrize("corner, library, written", [("typ", "n_typ.lib", "0.010"), ("cold", "n_cold.lib", "0.008")])
@pytest.mark.parametrize("offset, past", [(-STEP, True), (STEP, False)])
def test_max_capacitance_just_past_and_within(tmp_path, capsys, grown, corner, library, written, offset, past):
    whole = WHOLE_TYP[grown] + 0.03 + (COLD_EXTRA if corner == "cold" else 0)
    limit = f"{(whole + offset) * 1e-3:.7f}"
    arguments = case(tmp_path, [("block.spef", grow((grown, 0.03))),
                                (library, substitute(rf"max_capacitance : {written};", f"max_capacitance : {limit};",
                                                     count=2))])
    code, out, _ = check(arguments, capsys)
    found = misses(out)
    assert any(miss.startswith(f"{grown} at {corner}: whole load") for miss in found) == past
    assert not any("whole load" in miss and not miss.startswith(f"{grown} at {corner}") for miss in found)
    assert code == (1 if past else 0)


# Q against Q_N of one driver, in both orders and at each corner's own tolerance

@pytest.mark.parametrize("corner", ["typ", "cold"])
@pytest.mark.parametrize("larger", ["np_i", "np_i_n"])
@pytest.mark.parametrize("offset, past", [(STEP, True), (-STEP, False)])
def test_pair_difference_just_past_and_within(tmp_path, capsys, corner, larger, offset, past):
    # np_i carries 0.02 fF more than np_i_n as written
    added = PAIR[corner] + offset + (-0.02 if larger == "np_i" else 0.02)
    code, out, _ = check(case(tmp_path, [("block.spef", grow((larger, added)))]), capsys)
    found = [miss for miss in misses(out) if miss.startswith(f"u_ni at {corner}: Q and Q_N differ")]
    assert bool(found) == past
    if past:
        assert f"tolerance {PAIR[corner]:.3f} fF" in found[0]


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_pair_tolerance_is_the_smallest_row_in_either_order(tmp_path, capsys, order):
    def reorder(text):
        lines = text.splitlines()
        head, rows = lines[:2], lines[2:]
        rows[0], rows[1] = rows[order[0] - 1], rows[order[1] - 1]
        return "\n".join(head + rows) + "\n"

    code, out, _ = check(case(tmp_path, [("tolerances.csv", reorder), ("block.spef", grow(("np_i", 0.08 + STEP)))]),
                         capsys)
    found = [miss for miss in misses(out) if miss.startswith("u_ni at typ")]
    assert len(found) == 1 and "tolerance 0.100 fF (inv typ large)" in found[0]
    assert code == 1


# The two N drivers of the P multiplexer, either one the larger

@pytest.mark.parametrize("corner", ["typ", "cold"])
@pytest.mark.parametrize("grown, written", [(("np_1", "np_1_n"), 0.08), (("np_0", "np_0_n"), 0.03)])
@pytest.mark.parametrize("offset, past", [(STEP, True), (-STEP, False)])
def test_driver_difference_just_past_and_within(tmp_path, capsys, corner, grown, written, offset, past):
    # Growing both nets of one pair keeps Q and Q_N matched; the worst pair of nets then differs by
    # the written figure plus the growth
    added = DRIVERS[corner] - written + offset
    code, out, _ = check(case(tmp_path, [("block.spef", grow(*((net, added) for net in grown)))]), capsys)
    found = [miss for miss in misses(out) if miss.startswith(f"u_p at {corner}: its A and B drivers differ")]
    assert bool(found) == past
    assert not any("Q and Q_N" in miss for miss in misses(out))
    if past:
        assert f"{DRIVERS[corner] + offset:.3f} fF" in found[0]


def test_driver_difference_takes_the_worst_pair_of_nets(tmp_path):
    # np_1_n grows by 0.1 fF, so np_0 (2.70 fF) and np_1_n (2.82 fF) stand furthest apart
    arguments = case(tmp_path, [("block.spef", grow(("np_1_n", 0.1)))])
    _, _, figures, found = routed_load.run(*arguments[1::2])
    for net in INDICES:
        if net.startswith("np_i"):
            assert "drivers" not in figures[(net, "typ")]
        else:
            assert figures[(net, "typ")]["drivers"] == pytest.approx(0.12 * FEMTO)
    assert found == []


# Cells on an N-to-P net

BUFFER_NAME = (r"^(\*34 u_pi)$", r"\1\n*40 u_buf\n*22 np_x")
BUFFER_NET = "*D_NET *22 0.0001\n*CONN\n{pins}*CAP\n1 *22:1 0.0001\n*END\n"


def test_kit_buffer_loading_an_n_to_p_net_fails(tmp_path, capsys):
    arguments = case(tmp_path, [
        ("block.v", substitute(r"^endmodule", " wire np_x;\n sg13g2_buf_1 u_buf (.A(np_i),\n    .X(np_x));\nendmodule")),
        ("block.spef", substitute(*BUFFER_NAME)),
        ("block.spef", substitute(r"^(\*I \*34:A I .*)$", r"\1\n*I *40:A I *D sg13g2_buf_1")),
        ("block.spef", lambda text: text + "\n" + BUFFER_NET.format(pins="*I *40:X O *D sg13g2_buf_1\n")),
    ])
    code, out, _ = check(arguments, capsys)
    assert "np_i: kit cell sg13g2_buf_1 u_buf/A is on an N-to-P net" in misses(out)
    assert code == 1


def test_kit_buffer_between_n_and_p_fails(tmp_path, capsys):
    arguments = case(tmp_path, [
        ("block.v", substitute(r"^ kd_dyp_inv_1 u_pi \(\.A\(np_i\),", " kd_dyp_inv_1 u_pi (.A(np_x),")),
        ("block.v", substitute(r"^endmodule", " wire np_x;\n sg13g2_buf_1 u_buf (.A(np_i),\n    .X(np_x));\nendmodule")),
        ("block.spef", substitute(*BUFFER_NAME)),
        ("block.spef", substitute(r"^\*I \*34:A I .*$", "*I *40:A I *D sg13g2_buf_1")),
        ("block.spef", lambda text: text + "\n" + BUFFER_NET.format(
            pins="*I *40:X O *D sg13g2_buf_1\n*I *34:A I *D kd_dyp_inv_1\n")),
    ])
    code, out, _ = check(arguments, capsys)
    found = misses(out)
    assert "np_i: kit cell sg13g2_buf_1 u_buf/A is on an N-to-P net" in found
    assert "np_i: no P data input takes it" in found
    assert "np_x: no N output drives it" in found
    assert "np_x: kit cell sg13g2_buf_1 u_buf/X is on an N-to-P net" in found
    assert code == 1


# Inputs that cannot be read

def without_net(index):
    return substitute(rf"^\*D_NET \*{index} .*?\*END\n", "", flags=re.M | re.S)


@pytest.mark.parametrize("edits, message", [
    ([("block.spef", substitute(r"^3 \*16:1 0.0007$", "3 *16:1 0.0007x"))], "block.spef: .*'0.0007x'"),
    ([("block.spef", substitute(r"^3 \*16:1 0.0007$", "3 *16:1"))], "line not understood: 3 \\*16:1$"),
    ([("block.spef", substitute(r"^\*D_NET \*16 0.001$", "*R_NET *16 0.001"))], "line not understood: \\*R_NET"),
    ([("block.spef", substitute(r"^\*D_NET \*16 0.001$", "*D_NET *16 0.0011"))], "add up to"),
    ([("block.spef", substitute(r"^\*END\n\Z", ""))], "net np_i_n has no \\*END"),
    ([("block.spef", substitute(r"^\*C_UNIT 1 PF\n", ""))], "\\*D_NET before \\*C_UNIT"),
    ([("block.spef", without_net(17))], "net np_0_n of the netlist is not in the SPEF"),
    ([("block.spef", without_net(8))], "net ps of the netlist is not in the SPEF"),
    ([("block.v", substitute(r"\.A\(np_0\),\n    \.A_N\(np_0_n\),\n    \.B\(np_1\),\n    \.B_N\(np_1_n\)",
                             ".A(np_1),\n    .A_N(np_1_n),\n    .B(np_0),\n    .B_N(np_0_n)"))], "the SPEF joins"),
    ([("block.v", substitute(r"^ kd_dyp_inv_1 u_pi \(\.A\(np_i\),", " kd_dyp_inv_1 u_pi (np_i,"))],
     "connections other than"),
    ([("p_cold.lib", substitute(r"(pin \(B_N\) \{[^}]*?)      fall_capacitance : [^;]*;\n", r"\1"))],
     "no fall_capacitance on kd_dyp_mux2_1/B_N"),
    ([("n_typ.lib", substitute(r"(cell \(kd_dyn_mux2_1\).*pin \(Q_N\) \{[^}]*?)      max_capacitance : [^;]*;\n",
                               r"\1", flags=re.M | re.S))], "no max_capacitance on kd_dyn_mux2_1/Q_N"),
    ([("p_typ.lib", substitute(r"^  capacitive_load_unit \(1,pf\);\n", ""))], "no capacitive_load_unit"),
    ([("p_typ.lib", substitute(r"^\}\n\Z", ""))], "ends inside a group"),
    ([("tolerances.csv", substitute(r"^cold,kd_dyn_inv_1,.*\n", ""))], "no pair tolerance for kd_dyn_inv_1 at cold"),
    ([("tolerances.csv", substitute(r"0\.08$", "nan"))], "tolerance nan"),
    ([("tolerances.csv", substitute(r"\A# Generated by [\w.]+", "# Written elsewhere"))], "does not name"),
])
def test_an_unreadable_input_fails(tmp_path, capsys, edits, message):
    code, out, err = check(case(tmp_path, edits), capsys)
    assert code == 2
    assert re.search(message, err)
    assert "misses" not in out


@pytest.mark.parametrize("option", ["--spef", "--netlist", "--tolerances", "--limits"])
def test_a_missing_file_fails(tmp_path, capsys, option):
    arguments = case(tmp_path)
    arguments[arguments.index(option) + 1] = str(tmp_path / "missing")
    code, _, err = check(arguments, capsys)
    assert code == 2
    assert "missing" in err


def test_a_missing_liberty_file_fails(tmp_path, capsys):
    arguments = case(tmp_path)
    Path(arguments[arguments.index("--limits") + 1]).parent.joinpath("p_cold.lib").unlink()
    code, _, err = check(arguments, capsys)
    assert code == 2
    assert "no Liberty" in err


# Known misses listed in a pending list

def pair_miss_case(tmp_path):
    """The case with u_ni's Q carrying 0.5 fF more than its Q_N, which misses at both corners."""
    return case(tmp_path, [("block.spef", grow(("np_i", 0.5)))])


def test_listed_miss_passes_and_an_unlisted_one_fails(tmp_path, capsys):
    arguments = pair_miss_case(tmp_path)
    listing = tmp_path / "pending"
    listing.write_text("routed_load:u_ni/pair/typ  Q and Q_N differ in the case\n")
    code, out, _ = check(arguments + ["--pending", str(listing)], capsys)
    assert code == 1
    assert any(line.startswith("listed miss: u_ni at typ") for line in out.splitlines())
    assert [miss for miss in misses(out) if miss.startswith("u_ni at cold")]
    listing.write_text("routed_load:u_ni/pair/*  Q and Q_N differ in the case\n")
    capsys.readouterr()
    code, out, _ = check(arguments + ["--pending", str(listing)], capsys)
    assert code == 0 and misses(out) == []


def test_stale_row_and_missing_list_fail(tmp_path, capsys):
    listing = tmp_path / "pending"
    listing.write_text("routed_load:u_ni/pair/*  no longer missed\n")
    code, out, _ = check(case_arguments() + ["--pending", str(listing)], capsys)
    assert code == 1 and "stale row: nothing misses under routed_load:u_ni/pair/*" in out
    capsys.readouterr()
    code, _, err = check(case_arguments() + ["--pending", str(tmp_path / "none")], capsys)
    assert code == 2 and "no pending list" in err
