"""The shared wrdata table reader: a known table, and each way a table fails."""

import pytest

from korva import wrdata

GOOD = " time a b\n" + "".join(f" {i}e-9 {0.1 * i} {-0.2 * i}\n" for i in range(12))


def write(tmp_path, text):
    path = tmp_path / "t.dat"
    path.write_text(text)
    return path


def test_known_table_reads_each_column(tmp_path):
    table = wrdata.read(write(tmp_path, GOOD), ["a", "b"], rising=True, scale="time")
    assert table["a"][3] == pytest.approx(0.3) and table["b"][3] == pytest.approx(-0.6)
    assert len(table["time"]) == 12


@pytest.mark.parametrize("text, words", [
    (GOOD.replace(" b\n", " c\n", 1), "lacks the columns b"),
    (GOOD.replace(" 5e-9 ", " 5e-9 x", 1), "not numbers"),
    (GOOD.replace(" 5e-9 0.5", " 5e-9 nan", 1), "not finite"),
    (GOOD.replace(" 5e-9 ", " 2e-9 ", 1), "does not rise"),
    (" time a b\n 0 1 2\n", "fewer than 10 points"),
    (GOOD.replace(" time", " volt", 1), "not time"),
])
def test_a_bad_table_fails(tmp_path, text, words):
    with pytest.raises(wrdata.TableError, match=words):
        wrdata.read(write(tmp_path, text), ["a", "b"], rising=True, scale="time")


def test_a_missing_table_fails_with_the_callers_error(tmp_path):
    class Own(wrdata.TableError):
        pass

    with pytest.raises(Own, match="no record"):
        wrdata.read(tmp_path / "absent.dat", ["a"], Own, noun="record")


def test_a_figure_that_is_not_finite_is_refused(capsys):
    assert wrdata.print_figures({"a_mv": 1.0, "b_mv": float("nan")}, "who") == 1
    assert capsys.readouterr().out == ""
    assert wrdata.print_figures({"a_mv": 1.0}, "who") == 0
    assert capsys.readouterr().out == "a_mv = 1.00\n"
