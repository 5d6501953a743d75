# Specify blocks from Liberty

import re
import subprocess
import sys
from pathlib import Path

import pytest

from keldyn import specify

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "tests" / "cases" / "specify" / "keldyn_specify_test.lib"
INVERTER = ROOT / "cells" / "kd_dyn_inv_1.v"
BUFFER = ROOT / "cells" / "kd_dyn_buf_1.v"


@pytest.fixture(scope="module")
def library():
    return specify.read_liberty(LIBERTY)


@pytest.fixture(scope="module")
def written(library):
    text = specify.generate(INVERTER.read_text(), library, "keldyn_specify_test.lib")
    print(text)
    return text


def table_rows(text, pin, kind):
    """Index and value rows of one table of the test Liberty, read with plain patterns."""
    section = text.split(f"pin ({pin})")[1].split("pin (")[0]
    body = section.split(f"{kind} (")[1].split("}")[0]
    template = body.split(")")[0]
    indices = re.findall(r'index_\d \("([^"]*)"\)', body) or re.findall(
        r'index_\d \("([^"]*)"\)', text.split(f"lu_table_template ({template})")[1].split("}")[0])
    rows = re.findall(r'"([^"]*)"', body.split("values")[1])
    return [[float(word) for word in row.split(",")] for row in indices], \
        [[float(word) for word in row.split(",")] for row in rows]


def run(arguments, tmp_path):
    result = subprocess.run([sys.executable, "-m", "keldyn.specify", *map(str, arguments), "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def test_delay_is_the_entry_it_names(written):
    text = LIBERTY.read_text()
    lines = written.splitlines()
    for pin in ("Q", "Q_N"):
        at = next(number for number, line in enumerate(lines) if line.strip().startswith(f"(CLK => {pin})"))
        note, delay = lines[at - 1], lines[at]
        slew, load = map(float, re.search(r"input slew (\S+) ns and load (\S+) pF", note).groups())
        rise, fall = map(float, re.search(r"= \((\S+), (\S+)\);", delay).groups())

        # Look up the named point in each table
        for kind, value in (("cell_rise", rise), ("cell_fall", fall)):
            (slews, loads), rows = table_rows(text, pin, kind)
            entry = rows[slews.index(slew)][loads.index(load)]
            print(f"{pin} {kind}: {value} at slew {slew} ns, load {load} pF; table has {entry}")
            # Rounded to the 1 ps grid of the module's timescale
            assert value == pytest.approx(entry, abs=0.0005 + 1e-12)
            assert (slews.index(slew), loads.index(load)) == (1, 2)


def test_first_line_and_header(written):
    lines = written.splitlines()
    assert lines[0].startswith(specify.GENERATED) and "keldyn_specify_test.lib" in lines[0]
    model = [line for line in INVERTER.read_text().splitlines() if not line.startswith(specify.GENERATED)]
    assert lines[1:3] == model[:2]
    assert len(re.findall(r"^  specify$", written, re.M)) == 1 and written.rstrip().endswith("`endcelldefine")


def test_generating_again_changes_nothing(written, library):
    assert specify.generate(written, library, "keldyn_specify_test.lib") == written


def test_check_finds_a_changed_delay(written, library):
    assert specify.check(written, library) == []

    # Give (CLK => Q) a rise delay that is in no table
    changed = re.sub(r"\(CLK => Q\) = \(([^,]+),", "(CLK => Q) = (0.2999,", written)
    assert changed != written
    problems = specify.check(changed, library)
    print("\n".join(problems))
    assert len(problems) == 1 and "(CLK => Q) rise 0.2999" in problems[0]


def test_check_finds_a_changed_limit(written, library):
    changed = written.replace("$hold(negedge CLK, A, 0.137);", "$hold(negedge CLK, A, 0.5);")
    assert changed != written
    problems = specify.check(changed, library)
    print("\n".join(problems))
    assert len(problems) == 1 and "$hold of A" in problems[0]


def test_setup_and_hold_take_the_larger_constraint(written):
    # A has the larger rise constraints, A_N the larger fall constraints
    assert "$setup(A, posedge CLK, 0.042);" in written
    assert "$hold(negedge CLK, A, 0.137);" in written
    assert "$setup(A_N, posedge CLK, 0.248);" in written
    assert "$hold(negedge CLK, A_N, 0.346);" in written
    assert re.search(r"setup_rising rise_constraint.* A slew 0.05 ns \(index_1\[1\], index_2\[1\]\)", written)
    assert re.search(r"setup_rising fall_constraint.* A_N slew 0.05 ns", written)


def test_command_line_writes_the_cell(tmp_path):
    result = run([LIBERTY, INVERTER], tmp_path)
    assert result.returncode == 0
    assert "(CLK => Q) = (0.202, 0.102);" in (tmp_path / "out" / "kd_dyn_inv_1.v").read_text()


def test_missing_liberty_fails(tmp_path):
    result = run([tmp_path / "absent.lib", INVERTER], tmp_path)
    assert result.returncode != 0 and "no such Liberty file" in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_verilog_fails(tmp_path):
    result = run([LIBERTY, tmp_path / "absent.v"], tmp_path)
    assert result.returncode != 0 and "no such Verilog file" in result.stderr


def test_cell_missing_from_liberty_fails(tmp_path):
    result = run([LIBERTY, INVERTER, BUFFER], tmp_path)
    assert result.returncode != 0 and "has no cell kd_dyn_buf_1" in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("old, new, message", [
    ('"0.1021, 0.1022, 0.1023, 0.1024, 0.1025"', '"0.1021, 0.1022, 0.1023, 0.1024"', "index needs 5 rows of 5"),
    ('"0.1021, 0.1022, 0.1023, 0.1024, 0.1025", \\\n', "", "index needs 5 rows of 5"),
    ('"0.021, 0.042, 0.023"', '"0.021, 0.042, 0.023, 0.024"', "index needs 3 rows of 3"),
    ('"0.2021, 0.2022, 0.2023', '"0.2021, 0.20x22, 0.2023', "'0.20x22' is not a number"),
    ('"0.2021, 0.2022, 0.2023', '"0.2021, , 0.2023', "'' is not a number"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    text = LIBERTY.read_text()
    assert old in text
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace(old, new, 1))
    result = run([broken, INVERTER], tmp_path)
    assert result.returncode != 0 and message in result.stderr


def test_cell_without_delay_tables_fails():
    text = re.sub(r"(?s)(cell_rise|cell_fall) \(delay_5x5\) \{.*?\}", "", LIBERTY.read_text())
    stripped = specify.parse_liberty(text, "stripped.lib")
    with pytest.raises(ValueError, match="has no cell_rise and cell_fall tables"):
        specify.generate(INVERTER.read_text(), stripped, "stripped.lib")


def test_arc_of_one_edge_gives_one_delay():
    # A P-type data input only ever makes its output rise, so its arc holds cell_rise alone
    text = re.sub(r"(?s)cell_fall \(delay_5x5\) \{.*?\}", "", LIBERTY.read_text())
    rising = specify.parse_liberty(text, "rising.lib")
    written = specify.generate(INVERTER.read_text(), rising, "rising.lib")
    print(written)
    assert "// cell_rise at input slew 0.03 ns" in written
    assert "(CLK => Q) = 0.202;" in written and "(CLK => Q_N) = 0.402;" in written
    assert specify.check(written, rising) == []

    # Two delays for an arc that has one edge are no entry of Liberty
    changed = written.replace("(CLK => Q) = 0.202;", "(CLK => Q) = (0.202, 0.202);")
    assert any("has two delays and Liberty only cell_rise" in problem for problem in specify.check(changed, rising))


def test_several_arcs_give_the_larger_entry():
    # A second arc from CLK to Q under another condition, as a multiplexer has one for each input
    text = LIBERTY.read_text()
    start = text.index("      timing () {\n        related_pin : \"CLK\";\n        timing_sense : negative_unate;")
    end = text.index("    pin (Q_N)")
    arc = text[start:text.rindex("      }", start, end) + 8]
    second = arc.replace('when : "A & !A_N";', 'when : "!A & A_N";')
    second = second.replace("0.2023", "0.2623").replace("0.1023", "0.0923")
    doubled = specify.parse_liberty(text[:start] + arc + second + text[start + len(arc):], "doubled.lib")
    written = specify.generate(INVERTER.read_text(), doubled, "doubled.lib")
    print(written)
    assert "cell_rise and cell_fall, the larger of 2 arcs," in written
    assert "(CLK => Q) = (0.262, 0.102);" in written
    assert specify.check(written, doubled) == []


def test_small_delay_table_fails():
    text = LIBERTY.read_text().replace('index_2 ("0.001, 0.003, 0.006, 0.01, 0.015");\n  }',
                                       'index_2 ("0.001, 0.003");\n  }', 1)
    text = re.sub(r'"(0\.[12]0\d\d, 0\.[12]0\d\d), [^"]*"', r'"\1"', text)
    small = specify.parse_liberty(text, "small.lib")
    with pytest.raises(ValueError, match=r"has 2 points on index_2, and the specify block takes index_2\[2\]"):
        specify.generate(INVERTER.read_text(), small, "small.lib")


def test_module_without_endmodule_fails(library):
    text = INVERTER.read_text().replace("endmodule", "")
    with pytest.raises(ValueError, match="has no endmodule"):
        specify.generate(text, library, "keldyn_specify_test.lib")


def test_negative_hold_becomes_zero():
    text = LIBERTY.read_text().replace("0.121, 0.137, 0.123", "0.121, -0.137, 0.123")
    text = text.replace("0.124, 0.125, 0.126", "0.124, -0.125, 0.126")
    negative = specify.parse_liberty(text, "negative.lib")
    written = specify.generate(INVERTER.read_text(), negative, "negative.lib")
    print(written)
    assert "$hold(negedge CLK, A, 0.000);" in written
    assert "the entry is -0.125 ns; $hold takes no negative limit, so 0 stands in" in written
    assert specify.check(written, negative) == []

    # Zero stands in only for a negative entry
    assert specify.check(written, specify.parse_liberty(LIBERTY.read_text(), "plain.lib")) != []
