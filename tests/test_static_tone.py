import numpy as np
import pytest

from model import static


def write(folder, levels, errors):
    rows = "\n".join(f" {level:.6e}  {error:.6e}" for level, error in zip(levels, errors))
    (folder / "static.txt").write_text(rows + "\n")


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = static.main()
    return code, capsys.readouterr()


@pytest.mark.parametrize("bow", [0.01, -0.004], ids=["up", "down"])
def test_known_bow_gives_its_second_harmonic(tmp_path, monkeypatch, capsys, bow):
    levels = np.linspace(0.2, 1.6, 71)
    write(tmp_path, levels, 1e-3 + 2e-3 * levels + bow * (levels - 0.9) ** 2)
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    value = float(output.out.split("=")[1])
    assert value == pytest.approx(20 * np.log10(2 / (abs(bow) * 0.7)), abs=0.1)


def test_missing_sweep_fails(tmp_path, monkeypatch, capsys):
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "static_sfdr_db" not in output.out


def test_garbled_sweep_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "static.txt").write_text(" 2.0e-01 1.0e-03\n 4.0e-01 x\n")
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "static_sfdr_db" not in output.out


def test_short_sweep_fails(tmp_path, monkeypatch, capsys):
    levels = np.linspace(0.2, 1.2, 51)
    write(tmp_path, levels, np.zeros_like(levels))
    code, output = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "span" in output.err
