"""The switch_wells bench types in the area and perimeter of each isolated p-well of the drawn switch.
These tests hold those figures to the p-wells of the layout that make draws, so that a change of the
layout cannot leave the junction estimates checked against stale diodes."""
import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from common.layers import layer  # noqa: E402

BENCH = ROOT / "benches/switch_wells.spice"
GDS = ROOT / "build/gds/sampling_switch.gds"
WELLS = ("well", "bottom", "discharge", "start")


def isolated_wells(cell):
    """(area, perimeter) of each region of deep n-well that no n-well covers, smallest first."""
    deep = cell.get_polygons(layer=layer("dnwell")[0], datatype=layer("dnwell")[1])
    nwell = cell.get_polygons(layer=layer("nwell")[0], datatype=layer("nwell")[1])
    if not deep or not nwell:
        raise ValueError(f"{cell.name} has no deep n-well or no n-well")
    regions = gdstk.boolean(deep, nwell, "not")
    return sorted((region.area(), region.perimeter()) for region in regions)


def bench_wells(text):
    """(area, perimeter) of each well as the bench's parameters give them, smallest first."""
    values = dict(re.findall(r"(\w+)=([\d.]+)", " ".join(line for line in text.splitlines() if line.startswith(".param"))))
    missing = [f"{well}_{part}" for well in WELLS for part in ("area", "perim") if f"{well}_{part}" not in values]
    if missing:
        raise ValueError(f"the bench gives no {', '.join(missing)}")
    return sorted((float(values[f"{well}_area"]), float(values[f"{well}_perim"])) for well in WELLS)


def drawn(boxes, holes):
    library = gdstk.Library()
    cell = library.new_cell("case")
    cell.add(*(gdstk.rectangle(box[:2], box[2:], layer=layer("dnwell")[0], datatype=layer("dnwell")[1]) for box in boxes))
    outer = [gdstk.rectangle((-1, -1), (41, 11))]
    cell.add(*gdstk.boolean(outer, [gdstk.rectangle(hole[:2], hole[2:]) for hole in holes], "not",
                            layer=layer("nwell")[0], datatype=layer("nwell")[1]))
    return cell


def test_known_wells():
    cell = drawn([(0, 0, 20, 10)], [(2, 2, 4, 5), (10, 1, 14, 5)])
    assert isolated_wells(cell) == [pytest.approx((6, 10)), pytest.approx((16, 16))]


def test_well_outside_deep_nwell_not_counted():
    cell = drawn([(0, 0, 20, 10)], [(2, 2, 4, 5), (30, 1, 34, 5)])
    assert isolated_wells(cell) == [pytest.approx((6, 10))]


def test_no_deep_nwell_fails():
    with pytest.raises(ValueError):
        isolated_wells(drawn([], [(2, 2, 4, 5)]))


def test_bench_parameters_read():
    text = ".param well_area=10 well_perim=14 bottom_area=2 bottom_perim=6\n.param discharge_area=4 discharge_perim=8 start_area=1 start_perim=4\n"
    assert bench_wells(text) == [(1, 4), (2, 6), (4, 8), (10, 14)]


def test_bench_parameter_missing_fails():
    with pytest.raises(ValueError):
        bench_wells(".param well_area=10 well_perim=14 bottom_area=2 bottom_perim=6\n.param discharge_area=4 start_area=1 start_perim=4\n")


def test_drawn_wells_match_bench():
    assert GDS.exists(), f"{GDS} is missing: make test draws it with make layout"
    cell = next(cell for cell in gdstk.read_gds(str(GDS)).top_level() if cell.name == "sampling_switch")
    found = isolated_wells(cell)
    given = bench_wells(BENCH.read_text())
    assert len(found) == len(given), f"the layout has {len(found)} isolated p-wells, the bench {len(given)}"
    for (area, perimeter), (bench_area, bench_perimeter) in zip(found, given):
        assert bench_area == pytest.approx(area, rel=0.01)
        assert bench_perimeter == pytest.approx(perimeter, rel=0.01)
