import pytest

from test_measures import assert_failed, simulate


@pytest.mark.parametrize("ohms", [125, 250, 500])
def test_switch_ron_known_answer(tmp_path, ohms):
    run = simulate(tmp_path, "switch_ron", params={"rlow": ohms, "rmid": ohms, "rhigh": ohms})
    assert run["ron_ohm"] == pytest.approx(ohms, rel=2e-3)
    for level in ("0p2", "0p9", "1p6"):
        assert run[f"ron_{level}_ohm"] == pytest.approx(ohms, rel=2e-3)


@pytest.mark.parametrize("levels", [(400, 200, 100), (100, 400, 200), (200, 100, 400)], ids=["low", "mid", "high"])
def test_switch_ron_worst_level(tmp_path, levels):
    run = simulate(tmp_path, "switch_ron", params=dict(zip(("rlow", "rmid", "rhigh"), levels)))
    assert run["ron_ohm"] == pytest.approx(400, rel=2e-3)


def test_switch_ron_missing_hold_fails(tmp_path):
    run = simulate(tmp_path, "switch_ron", rename={"hold": "held"})
    assert run.returncode != 0
    assert_failed(run, "ron_ohm", "ron_0p2_ohm", "ron_0p9_ohm", "ron_1p6_ohm")
