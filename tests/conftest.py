import os

import gdstk
import pytest

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")


@pytest.fixture(scope="session")
def kit_edges():
    """A reader of a kit cell's y edges: {(layer, datatype): [(y0, y1), ...]} for nwell, hvtp, nsdm and psdm."""
    def read(name):
        found = {}
        for cell in gdstk.read_gds(KIT_GDS, filter={(64, 20), (78, 44), (93, 44), (94, 20)}).cells:
            if cell.name == name:
                for polygon in cell.polygons:
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    found.setdefault((polygon.layer, polygon.datatype), []).append((round(y0, 3), round(y1, 3)))
        assert found, f"{name} not found in {KIT_GDS}"
        return found
    return read
