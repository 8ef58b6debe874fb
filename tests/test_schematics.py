import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import schematic  # noqa: E402

CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.py"))


@pytest.mark.parametrize("name", CELLS)
def test_committed_schematic_is_drawn_from_its_device_list(name):
    cell = schematic.load(name)
    assert (ROOT / "cells" / f"{name}.sch").read_text() == schematic.schematic_text(cell)
    assert (ROOT / "cells" / f"{name}.sym").read_text() == schematic.symbol_text(cell)


def test_every_device_carries_a_reason():
    missing = [f"{name}:{device[1]}" for name in CELLS for device in schematic.load(name).devices
               if not device[4].strip()]
    assert missing == []
