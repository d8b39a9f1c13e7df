"""The kit's device PCells through KLayout's Python module, and the parts every drawn block shares."""
import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api" / "source" / "python")]

# The kit's PCell library writes fixed file names into the temp folder while it loads, and two
# builds at once (the fault runs) delete each other's files, so each build loads it in its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2_pycells_")
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)
shutil.rmtree(tempfile.tempdir)
tempfile.tempdir = None

# datatypes of the kit's sg13g2.map
PIN, TEXT = 2, 25


class Canvas:
    """One top cell drawn with plain rectangles and labels, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def rect(self, spec, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer(spec)).insert(box.to_itype(self.layout.dbu))

    def square(self, spec, x, y, size):
        self.rect(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, text, x, y, pin=False, size=0.2):
        """A net name on a metal; a port also gets its pin shape."""
        if pin:
            self.square((metal[0], PIN), x, y, size)
        spec = (metal[0], PIN if pin else TEXT)
        self.top.shapes(self.layer(spec)).insert(db.DText(text, db.DTrans(x, y)).to_itype(self.layout.dbu))


def write(layout, path):
    """The layout as GDS, with no PCell context cell, so that the file has the one top cell."""
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
