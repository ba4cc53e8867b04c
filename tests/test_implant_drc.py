"""The implant enclosure rules (psd.5a, nsd.5a) on small drawn cases, and the runner failing on bad input."""
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout/implant.drc"
COUNTER = ROOT / "layout/count_markers.py"

DIFF, TAP, PSDM, NSDM = (65, 20), (65, 44), (94, 20), (93, 44)


def klayout():
    path = shutil.which("klayout")
    assert path, "klayout is not on the PATH"
    return path


def write(tmp_path, shapes):
    cell = gdstk.Cell("case")
    for layer, x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    return path


def run(tmp_path, gds, top="case"):
    report = tmp_path / "implant.lyrdb"
    check = subprocess.run([klayout(), "-b", "-r", str(RULES), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
                            "-rd", f"report={report}"], capture_output=True, text=True)
    if check.returncode != 0:
        return check.returncode, ""
    count = subprocess.run([sys.executable, str(COUNTER), str(report)], capture_output=True, text=True)
    return count.returncode, count.stdout


def enclosed(active, implant, x0, y0, x1, y1, left=0.125, right=0.125, bottom=0.125, top=0.125):
    return [(active, x0, y0, x1, y1), (implant, x0 - left, y0 - bottom, x1 + right, y1 + top)]


def test_tap_enclosed_on_every_side_passes(tmp_path):
    code, out = run(tmp_path, write(tmp_path, enclosed(TAP, PSDM, 0, 0, 0.41, 1.0)))
    assert code == 0
    assert "klayout_drc_markers = 0" in out


# a tap flush with its psdm at one end, and an n+ diffusion 0.06 um inside its nsdm on one side
@pytest.mark.parametrize("active, implant, x1, y1, short, rule, other", [
    (TAP, PSDM, 10.0, 0.41, {"left": 0.0}, "psd.5a", "nsd.5a"),
    (DIFF, NSDM, 1.0, 0.42, {"right": 0.06}, "nsd.5a", "psd.5a"),
])
def test_short_side_is_marked_by_its_implant_rule(tmp_path, active, implant, x1, y1, short, rule, other):
    code, out = run(tmp_path, write(tmp_path, enclosed(active, implant, 0, 0, x1, y1, **short)))
    assert code == 1
    assert f"rule {rule}: 1" in out
    assert other not in out


def test_diffusion_short_of_the_limit_is_marked(tmp_path):
    # 0.12 um fails and 0.13 um passes: the limit is 0.125 um, not half or twice it
    code, out = run(tmp_path, write(tmp_path, enclosed(DIFF, PSDM, 0, 0, 1.0, 0.42, top=0.12)))
    assert code == 1 and "rule psd.5a: 1" in out
    code, out = run(tmp_path, write(tmp_path, enclosed(DIFF, PSDM, 0, 0, 1.0, 0.42, top=0.13)))
    assert code == 0 and "klayout_drc_markers = 0" in out


def butted(far_side):
    """A p+ tap butted on the right edge of an n+ diffusion, each implant stopping on the shared edge."""
    return [(DIFF, 0, 0, 1.0, 0.42), (NSDM, -0.125, -0.125, 1.0, 0.545),
            (TAP, 1.0, 0, 1.41, 0.42), (PSDM, 1.0, -0.125, 1.41 + far_side, 0.545)]


def test_butted_tap_passes(tmp_path):
    code, out = run(tmp_path, write(tmp_path, butted(0.125)))
    assert code == 0
    assert "klayout_drc_markers = 0" in out


def test_butted_tap_short_on_its_far_side_is_marked(tmp_path):
    code, out = run(tmp_path, write(tmp_path, butted(0.04)))
    assert code == 1
    assert "rule psd.5a: 1" in out


def test_missing_layout_fails(tmp_path):
    code, _ = run(tmp_path, tmp_path / "absent.gds")
    assert code != 0


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    code, _ = run(tmp_path, path)
    assert code != 0


def test_wrong_top_cell_fails(tmp_path):
    code, _ = run(tmp_path, write(tmp_path, enclosed(TAP, PSDM, 0, 0, 0.41, 1.0)), top="nocell")
    assert code != 0


def test_layout_without_implanted_active_fails(tmp_path):
    code, _ = run(tmp_path, write(tmp_path, [(DIFF, 0, 0, 1.0, 0.42)]))
    assert code != 0
