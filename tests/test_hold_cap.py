import pytest

from test_measures import assert_failed, simulate


@pytest.mark.parametrize("picofarads", [1, 2, 4])
def test_hold_cap_known_answer(tmp_path, picofarads):
    run = simulate(tmp_path, "hold_cap", params={"chold": f"{picofarads}p"})
    assert run["hold_pf"] == pytest.approx(picofarads, rel=1e-4)


def test_hold_cap_source_resistance_ignored(tmp_path):
    run = simulate(tmp_path, "hold_cap", params={"rsource": "20k"})
    assert run["hold_pf"] == pytest.approx(2, rel=1e-4)


def test_hold_cap_leakage_ignored(tmp_path):
    run = simulate(tmp_path, "hold_cap", params={"rleak": "10k"})
    assert run["hold_pf"] == pytest.approx(2, rel=1e-4)


def test_hold_cap_missing_node_fails(tmp_path):
    run = simulate(tmp_path, "hold_cap", rename={"hold": "held"})
    assert_failed(run, "hold_pf")
