"""Drawn core: rules that the sign-off's DRC decks do not check

The kit's KLayout deck that the sign-off runs has no rule for the enclosure of diffusion and tap
by their implant (nsd.5a, psd.5a: 0.125 um), and Magic's rules apply to its own layer types, not
to the implant as drawn. This check reads the core that `make layout` drew.
"""

import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from drawing import BUILD, DIFF, IMPLANT_ENCLOSURE as ENCLOSURE, NSDM, PSDM, TAP  # noqa: E402

CORE = BUILD / "lna_core.gds"
UNIT = 0.001   # um, the GDS database unit: shapes grow by one unit less than the enclosure, so that
               # an implant edge that lies exactly the enclosure out is not a finding


def implant_misses(cell):
    """Where diffusion or tap, grown by the enclosure, leaves nsdm and psdm together. Where an
    n and a p region butt, each implant ends on the butting edge and the other covers beyond it."""
    flat = cell.copy(cell.name + "_flat").flatten()
    shapes = {key: [p for p in flat.polygons if (p.layer, p.datatype) == key] for key in (DIFF, TAP, NSDM, PSDM)}
    active = shapes[DIFF] + shapes[TAP]
    if not active:
        pytest.fail(f"{cell.name} has no diffusion or tap to check")
    grown = gdstk.offset(active, ENCLOSURE - UNIT, join="miter", use_union=True)
    implant = gdstk.boolean(shapes[NSDM], shapes[PSDM], "or")
    return [p for p in gdstk.boolean(grown, implant, "not") if p.area() > 1e-6]


def test_implant_encloses_diffusion_and_tap():
    if not CORE.exists():
        pytest.fail(f"{CORE.relative_to(ROOT)} is missing: run make layout first")
    cell = next(c for c in gdstk.read_gds(str(CORE)).top_level() if c.name == "lna_core")
    misses = implant_misses(cell)
    for miss in misses:
        (x0, y0), (x1, y1) = miss.bounding_box()
        print(f"layout: implant short of {ENCLOSURE} um round diffusion or tap at ({x0:.3f}, {y0:.3f}) to "
              f"({x1:.3f}, {y1:.3f})")
    print(f"layout: {len(misses)} places where the implant does not enclose diffusion or tap by {ENCLOSURE} um")
    assert not misses


def test_check_finds_a_flush_end():
    # A tap strip whose nsdm stops flush with its right end, as a strip that ends short of a ring
    # would have it, and the same strip with the implant 0.125 um past both ends.
    for reach, expected in ((0.0, 1), (ENCLOSURE, 0)):
        cell = gdstk.Cell("strip")
        cell.add(gdstk.rectangle((0.0, 0.0), (10.0, 0.29), *TAP))
        cell.add(gdstk.rectangle((-ENCLOSURE, -ENCLOSURE), (10.0 + reach, 0.29 + ENCLOSURE), *NSDM))
        misses = implant_misses(cell)
        print(f"layout: strip with the implant {reach} um past its end, {len(misses)} misses")
        assert len(misses) == expected
