import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import trim_search  # noqa: E402
from trim_search import SearchError, largest_step_pct, read_table, search  # noqa: E402


def good():
    return read_table(CASES / "trim_good.csv")


def test_reads_every_code():
    table = good()
    assert sorted(table) == list(range(32))
    assert table[0] == pytest.approx(1.839)
    assert table[26] == pytest.approx(0.613 / (1 / 3 - 6 * 0.0009), rel=1e-7)


def test_nearest_code():
    # code 8 gives 1.80012 V and code 9 1.79537 V
    choice = search(good(), 1.800)
    assert choice.code == 8
    assert choice.vout_v == pytest.approx(1.8001175)
    assert choice.error_v == pytest.approx(0.1175e-3, abs=1e-7)


def test_nearest_code_on_either_side():
    # just below the midpoint of codes 8 and 9 picks 9, just above picks 8
    table = good()
    middle = (table[8] + table[9]) / 2
    assert search(table, middle - 1e-5).code == 9
    assert search(table, middle + 1e-5).code == 8


def test_search_follows_the_output_not_the_code_order():
    # the same outputs with the codes reversed must give the mirrored code
    table = good()
    reversed_table = {31 - code: value for code, value in table.items()}
    assert search(reversed_table, 1.800).code == 31 - 8


def test_step_is_the_gap_around_the_target():
    # between codes 0 and 1 (taps 6 and 7) the gap is 0.613 (3 - 1/(1/3 + 0.0009)) = 4.95 mV
    table = good()
    choice = search(table, 1.837)
    assert choice.code == 0
    assert choice.step_v == pytest.approx(table[0] - table[1])
    assert choice.step_v == pytest.approx(0.613 * (3 - 1 / (1 / 3 + 0.0009)), rel=1e-5)


def test_end_codes_reach_half_a_step():
    table = good()
    top = max(table.values())
    step = search(table, top).step_v
    assert search(table, top + 0.4 * step).code == 26
    with pytest.raises(SearchError, match="no code reaches"):
        search(table, top + 0.6 * step)
    bottom = min(table.values())
    assert search(table, bottom - 0.4 * step).code == 25
    with pytest.raises(SearchError, match="no code reaches"):
        search(table, bottom - 0.6 * step)


def test_unreachable_target_fails():
    with pytest.raises(SearchError, match="no code reaches 1.8000 V: the nearest, code 26"):
        search(read_table(CASES / "trim_low_part.csv"), 1.800)


def test_missing_code_fails():
    table = read_table(CASES / "trim_missing.csv")
    with pytest.raises(SearchError, match="code 17 is missing"):
        search(table, 1.800)
    with pytest.raises(SearchError, match="code 17 is missing"):
        largest_step_pct(table)


def test_code_outside_the_range_fails():
    table = good()
    table[32] = 1.8
    with pytest.raises(SearchError, match="code 32 is not a trim code"):
        search(table, 1.800)


def test_flat_table_fails():
    with pytest.raises(SearchError, match="do not change"):
        search({code: 1.8 for code in range(32)}, 1.800)


def test_not_finite_fails():
    table = good()
    table[4] = float("nan")
    with pytest.raises(SearchError, match="code 4 has no finite output"):
        search(table, 1.800)


@pytest.mark.parametrize("name, message", [
    ("trim_repeated.csv", "code 16 appears twice"),
    ("trim_garbled.csv", "not a code and a number"),
    ("trim_absent.csv", "no such file"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(SearchError, match=message):
        read_table(CASES / name)


def test_largest_step():
    # the top of the range has the largest step: 0.0009 / (1/3 - 6 * 0.0009) of the lower output
    table = good()
    assert largest_step_pct(table) == pytest.approx(100 * 0.0009 / (1 / 3 - 6 * 0.0009), rel=1e-4)


def test_largest_step_in_both_orders():
    # one tap stuck on its neighbour doubles a step wherever it lies
    for stuck in (3, 20):
        table = good()
        table[stuck] = table[stuck - 1]
        expected = 100 * (table[stuck - 1] - table[stuck + 1]) / table[stuck + 1]
        assert largest_step_pct(table) == pytest.approx(expected, rel=1e-9)
        assert largest_step_pct({31 - code: value for code, value in table.items()}) == pytest.approx(expected)
        assert expected > 0.5


def test_round_trip(tmp_path):
    table = good()
    trim_search.write_table(tmp_path / "table.csv", table)
    assert read_table(tmp_path / "table.csv") == pytest.approx(table, abs=1e-7)
