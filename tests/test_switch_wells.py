import pytest

from test_measures import assert_failed, simulate


def test_switch_wells_known_answer(tmp_path):
    run = simulate(tmp_path, "switch_wells")
    expected = {"diode_ff_well": 50, "estimate_ff_well": 55, "diode_ff_bottom": 30, "estimate_ff_bottom": 27,
                "diode_ff_discharge": 10, "estimate_ff_discharge": 10.5, "diode_ff_start": 8, "estimate_ff_start": 8.8}
    for name, value in expected.items():
        assert run[name] == pytest.approx(value, rel=1e-3), name
    assert run["worst_error_pct"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("case", [({"estimate_well": "80f"}, 60.0), ({"estimate_start": "2f"}, 75.0)],
                         ids=["first", "last"])
def test_switch_wells_worst_in_both_orders(tmp_path, case):
    params, expected = case
    run = simulate(tmp_path, "switch_wells", params=params)
    assert run["worst_error_pct"] == pytest.approx(expected, abs=0.01)


def test_switch_wells_low_estimate_counts(tmp_path):
    run = simulate(tmp_path, "switch_wells", params={"estimate_bottom": "15f"})
    assert run["worst_error_pct"] == pytest.approx(50.0, abs=0.01)


def test_switch_wells_missing_source_fails(tmp_path):
    run = simulate(tmp_path, "switch_wells", rename={"vestimate_discharge": "vother"})
    assert_failed(run, "worst_error_pct")
