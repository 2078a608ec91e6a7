"""Strobe model of the trim search."""
import json
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import strobe  # noqa: E402
import mismatch  # noqa: E402

WIDTHS = [400.0, 410.0, 395.0, 405.0, 400.0, 390.0, 402.0, 398.0]   # mean 400 ps
STEP_PS = 5.0


def figures_data(errors=None):
    """Every line moves both its edges 5 ps a code; static errors zero unless given."""
    errors = errors or {}
    ramp = [(c - 8) * STEP_PS for c in range(16)]
    return {"width_ps": list(WIDTHS),
            "start_ps": [list(ramp) for _ in range(8)],
            "end_ps": [list(ramp) for _ in range(8)],
            "static_error": [{"pulse": k, "chop": h, "error_ps": errors.get((k, h), 0.0)}
                             for k, h in strobe.SEARCH_STATES]}


def write(tmp_path, data, name="figures.json"):
    path = tmp_path / name
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return str(path)


def test_widths_follow_both_edges_of_a_line():
    print("line 3 two codes down: p3 starts 10 ps early, p6 ends 10 ps early")
    figures = strobe.Figures(figures_data())
    codes = [8, 8, 8, 6, 8, 8, 8, 8]
    assert strobe.widths(figures, codes) == pytest.approx([400, 410, 395, 415, 400, 390, 392, 398])


def test_direct_strobe_reads_width_over_mean_plus_error():
    print("p3 5 ps over the mean, error +2 ps direct, -6 ps in a second case")
    figures = strobe.Figures(figures_data({(3, 0): 2.0}))
    assert strobe.reading_ps(figures, 3, 0, [8] * 8) == pytest.approx(7.0)
    assert strobe.answer(figures, 3, 0, [8] * 8) == 1
    figures = strobe.Figures(figures_data({(3, 0): -6.0}))
    assert strobe.reading_ps(figures, 3, 0, [8] * 8) == pytest.approx(-1.0)
    assert strobe.answer(figures, 3, 0, [8] * 8) == 0


def test_exchanged_strobe_reverses_the_width_not_the_error():
    print("p3 5 ps over the mean, exchanged, error -1.5 ps, then +6 ps")
    figures = strobe.Figures(figures_data({(3, 1): -1.5}))
    assert strobe.reading_ps(figures, 3, 1, [8] * 8) == pytest.approx(-6.5)
    assert strobe.answer(figures, 3, 1, [8] * 8) == 0
    figures = strobe.Figures(figures_data({(3, 1): 6.0}))
    assert strobe.reading_ps(figures, 3, 1, [8] * 8) == pytest.approx(1.0)
    assert strobe.answer(figures, 3, 1, [8] * 8) == 1


def test_strobe_line_code_counts():
    print("p3 at code 6 is 15 ps over the mean: reads +15 direct, -15 exchanged")
    figures = strobe.Figures(figures_data())
    codes = [8, 8, 8, 6, 8, 8, 8, 8]
    assert strobe.reading_ps(figures, 3, 0, codes) == pytest.approx(15.0)
    assert strobe.reading_ps(figures, 3, 1, codes) == pytest.approx(-15.0)
    print("p6 ends on line 3: 8 ps under the mean at the same codes")
    assert strobe.reading_ps(figures, 6, 0, codes) == pytest.approx(-8.0)


def test_trim_word_unpacks_line_0_lowest():
    assert strobe.codes_of(0x8765_4321) == [1, 2, 3, 4, 5, 6, 7, 8]


def test_figures_file_round_trip(tmp_path):
    figures = strobe.load(write(tmp_path, figures_data({(7, 0): 1.25})))
    assert figures.error_ps[(7, 0)] == 1.25


@pytest.mark.parametrize("case", ["missing", "not json", "truncated", "no errors", "short row",
                                  "nan", "state missing", "not from code 8", "text number"])
def test_bad_figures_file_is_refused(tmp_path, case):
    print(f"figures file: {case}")
    data = figures_data()
    if case == "missing":
        path = str(tmp_path / "none.json")
    elif case == "not json":
        path = write(tmp_path, "width_ps = 400")
    elif case == "truncated":
        path = write(tmp_path, json.dumps(data)[:200])
    else:
        if case == "no errors":
            del data["static_error"]
        elif case == "short row":
            data["start_ps"][2] = data["start_ps"][2][:15]
        elif case == "nan":
            data["width_ps"][4] = float("nan")
        elif case == "state missing":
            data["static_error"] = data["static_error"][1:]
        elif case == "not from code 8":
            data["end_ps"][5][8] = 0.5
        elif case == "text number":
            data["static_error"][0]["error_ps"] = "2.0"
        path = write(tmp_path, data)
    with pytest.raises(strobe.FiguresError):
        strobe.load(path)


def test_edge_table_interpolates_per_bit():
    print("codes 0, 8, 15 at 0, 40 and 75 ps: bit 3 40 ps, lower bits 5 ps a code")
    table = mismatch.per_bit(0.0, 40.0, 75.0)
    assert table[8] == 0.0
    assert table[0] == pytest.approx(-40.0)
    assert table[15] == pytest.approx(35.0)
    assert table[7] == pytest.approx(-5.0)
    assert table[9] == pytest.approx(5.0)


def test_comparator_bracket_takes_the_closest_answers():
    pairs = [(-2e-3, 0), (0.4e-3, 1), (-0.3e-3, 0), (1.5e-3, 1), (0.1e-3, 0)]
    assert mismatch.bracket(pairs) == (0.1e-3, 0.4e-3)
    assert mismatch.bracket(list(reversed(pairs))) == (0.1e-3, 0.4e-3)
    assert mismatch.bracket([(1e-3, 1), (2e-3, 1)])[0] is None
