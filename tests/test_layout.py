"""The layout script runs and draws the parts the schematic asks for.

DRC, LVS and extraction are signoff's; this only guards the script itself:
it must write one cell named integrator, with the schematic's MIM units
(thirteen of 100 fF and two pump capacitors of 100 fF) and twenty-two dummies.
"""
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]


def test_layout_script_writes_the_core(tmp_path):
    gds = tmp_path / 'integrator.gds'
    subprocess.run([sys.executable, str(ROOT / 'layout' / 'integrator.py'), str(gds)], check=True)
    cells = gdstk.read_gds(str(gds)).top_level()
    assert [c.name for c in cells] == ['integrator']
    sizes = []
    for p in cells[0].polygons:
        if (p.layer, p.datatype) == (89, 44):
            (x0, y0), (x1, y1) = p.bounding_box()
            sizes.append((round(x1 - x0, 3), round(y1 - y0, 3)))
    # thirteen units, twenty-two dummies and the two pump capacitors
    assert sizes.count((7.07, 7.07)) == 13 + 22 + 2
    assert len(sizes) == 37
