import math

import pytest

from model import noise


def listing(total, elements):
    lines = [f"onoise_total = {total:e}"]
    for name, value in elements.items():
        lines.append(f"onoise_total{name} = {value:e}")
    return "\n".join(lines) + "\n"


# a buffer device and its inner sources, a switch device, a resistor with its own inner sources
ELEMENTS = {
    ".m.xdut.xbuffer.x1.msky130_fd_pr__nfet_01v8": 3e-4,
    ".m.xdut.xbuffer.x1.msky130_fd_pr__nfet_01v8.id": 2.9e-4,
    ".m.xdut.xbuffer.x1.msky130_fd_pr__nfet_01v8.1overf": 0.5e-4,
    ".m.xdut.xswitch.x2.msky130_fd_pr__nfet_01v8": 4e-4,
    "_r.xdut.xbias.xr.rbody": 1e-4,
    "_r.xdut.xbias.xr.rbody_thermal": 1e-4,
    "_rsource": 2e-4,
    "_rsource_thermal": 2e-4,
}
TOTAL = math.sqrt(3e-4 ** 2 + 4e-4 ** 2 + 1e-4 ** 2 + 2e-4 ** 2)


def test_share_counts_each_element_once():
    kept, total = noise.share(listing(TOTAL, ELEMENTS), noise.BENCH_BLOCKS)
    assert total == pytest.approx(TOTAL)
    assert kept == pytest.approx(math.hypot(3e-4, 1e-4), rel=1e-6)


def test_share_of_other_blocks():
    kept, _ = noise.share(listing(TOTAL, ELEMENTS), ("xdut.xswitch",))
    assert kept == pytest.approx(4e-4, rel=1e-6)


def test_elements_that_miss_the_total_fail():
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.share(listing(2 * TOTAL, ELEMENTS), noise.BENCH_BLOCKS)


def test_no_element_of_the_blocks_fails():
    with pytest.raises(noise.NoiseError, match="no element"):
        noise.share(listing(TOTAL, ELEMENTS), ("xdut.xnothing",))


def test_garbled_value_fails():
    text = listing(TOTAL, ELEMENTS).replace("3.000000e-04", "3.0e-04x", 1)
    with pytest.raises(noise.NoiseError, match="unreadable"):
        noise.share(text, noise.BENCH_BLOCKS)


def test_missing_total_fails():
    text = "\n".join(line for line in listing(TOTAL, ELEMENTS).splitlines()
                     if not line.startswith("onoise_total ="))
    with pytest.raises(noise.NoiseError, match="no onoise_total"):
        noise.share(text, noise.BENCH_BLOCKS)


def write_bench(folder, buffers, ktc=80.0):
    (folder / "run.log").write_text(f"ktc_uv_rms = {ktc}\n")
    for level, buffer in zip(noise.LEVELS, buffers):
        switch = 1e-4
        elements = {".m.xdut.xbuffer.x1.msky130_fd_pr__nfet_01v8": buffer,
                    ".m.xdut.xswitch.x2.msky130_fd_pr__nfet_01v8": switch}
        (folder / f"noise_{level}.txt").write_text(listing(math.hypot(buffer, switch), elements))


@pytest.mark.parametrize("buffers", [(3e-4, 1e-4, 2e-4), (1e-4, 2e-4, 3e-4)], ids=["low", "high"])
def test_bench_takes_the_worst_level_in_both_orders(tmp_path, buffers):
    write_bench(tmp_path, buffers)
    figures = noise.bench(tmp_path)
    assert figures["held_uv_rms"] == pytest.approx(math.hypot(300, 80), rel=1e-6)
    assert figures["buffer_0p3_uv_rms"] == pytest.approx(1e6 * buffers[0], rel=1e-6)
    assert figures["buffer_1p5_uv_rms"] == pytest.approx(1e6 * buffers[2], rel=1e-6)


def test_bench_missing_level_fails(tmp_path):
    write_bench(tmp_path, (1e-4, 2e-4, 3e-4))
    (tmp_path / "noise_0.9.txt").unlink()
    with pytest.raises(noise.NoiseError, match="0.9 V"):
        noise.bench(tmp_path)


def test_bench_without_ktc_fails(tmp_path):
    write_bench(tmp_path, (1e-4, 2e-4, 3e-4))
    (tmp_path / "run.log").write_text("no figures here\n")
    with pytest.raises(noise.NoiseError, match="ktc_uv_rms"):
        noise.bench(tmp_path)


def test_command_fails_without_a_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert noise.main() == 1
    assert "error" in capsys.readouterr().err
