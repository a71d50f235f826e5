import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("results", Path(__file__).parents[1] / "doc" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

MAX_ROW = {"name": "offset", "max": 300, "figure": "mismatch.offset_uv", "about": "Offset", "unit": "uV"}
MIN_ROW = {"name": "margin", "min": 45, "figure": "stability.pm_a1_deg", "about": "Margin", "unit": "deg"}


def test_values_keep_every_sample_of_a_corner():
    values = results.read_values(CASES / "values_good.csv")
    assert values["offset"]["tt"] == [4.3, 116.5, 69.1]
    assert values["settling"]["ss_cold"] == [30.3]


@pytest.mark.parametrize("name", ["values_garbled.csv", "absent.csv"])
def test_values_refuse_bad_files(name):
    with pytest.raises(results.ResultError):
        results.read_values(CASES / name)


@pytest.mark.parametrize("samples", [[12.0, 250.0], [250.0, 12.0]])
def test_worst_under_a_max_is_the_largest(samples):
    assert results.worst(MAX_ROW, samples) == 250.0


@pytest.mark.parametrize("samples", [[50.1, 76.0], [76.0, 50.1]])
def test_worst_over_a_min_is_the_smallest(samples):
    assert results.worst(MIN_ROW, samples) == 50.1


def test_status_judges_each_side():
    assert results.status(MAX_ROW, [299.0, 12.0]) == "met"
    assert results.status(MAX_ROW, [12.0, 301.0]) == "missed"
    assert results.status(MIN_ROW, [44.9]) == "missed"
    assert results.status({**MAX_ROW, "stretch": True}, [301.0]) == "missed (stretch)"
    assert results.status(MAX_ROW, []) == "not run"


def test_table_prints_the_worst_sample_per_corner():
    text = results.table([MAX_ROW], results.read_values(CASES / "values_good.csv"))
    assert "| 116.5 |  |  |" in text
