"""IHP SG13G2 device cells for the layout scripts: kit PCells made one at a time with the klayout module, read into gdstk."""

import os
import sys
import tempfile

import gdstk

# layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
EXTBLOCK = (111, 0)

# pin shape and label datatypes of each routing layer
PIN_DATATYPE = 2
LABEL_DATATYPE = 25

KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2")
KLAYOUT_TECH = os.path.join(KIT, "libs.tech", "klayout")
PRIMITIVES_GDS = os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")
TECH_LEF = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")


class LayoutError(Exception):
    pass


def _device_library():
    import klayout.db as db

    if db.Library.library_by_name("SG13_dev") is None:
        if not os.path.isdir(KLAYOUT_TECH):
            raise LayoutError(f"no IHP KLayout technology at {KLAYOUT_TECH} (is PDK_ROOT set?)")
        sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
        sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))
        import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise LayoutError("the SG13_dev PCell library did not load")
    return db, library


def pcell(library, name, device, **parameters):
    """Generate one kit PCell with the klayout module and add it to a gdstk library as cell NAME.

    Parameters are strings as the PCell takes them ('2u'). The cell is flattened
    so that nothing of the generator's hierarchy reaches the GDS.
    """
    db, _ = _device_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(device, "SG13_dev", parameters)
    if cell is None:
        raise LayoutError(f"PCell {device} {parameters} was not created")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        raise LayoutError(f"PCell {device} {parameters} came back empty")

    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "cell.gds")
        layout.write(path)
        cells = gdstk.read_gds(path).cells
    found = [cell for cell in cells if cell.name == name]
    if not found or not found[0].polygons:
        raise LayoutError(f"PCell {device} {parameters} came back empty")
    library.add(found[0])
    return found[0]


def primitive(library, name, cell_name):
    """Copy one cell of the kit's sg13g2_pr.gds into a gdstk library as cell NAME, flattened."""
    if not os.path.isfile(PRIMITIVES_GDS):
        raise LayoutError(f"kit primitive library {PRIMITIVES_GDS} not found")
    source = gdstk.read_gds(PRIMITIVES_GDS)
    found = [cell for cell in source.cells if cell.name == cell_name]
    if not found:
        raise LayoutError(f"{cell_name} is not in {PRIMITIVES_GDS}")
    cell = found[0].copy(name, deep_copy=True)
    cell.flatten()
    if not cell.polygons:
        raise LayoutError(f"{cell_name} from {PRIMITIVES_GDS} is empty")
    library.add(cell)
    return cell


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def port(cell, layer, name, x0, y0, x1, y1):
    """Pin shape and label of a port, on the same metal as the wire under it."""
    rectangle(cell, layer, x0, y0, x1, y1)
    rectangle(cell, (layer[0], PIN_DATATYPE), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=LABEL_DATATYPE))


def check_ports(cell, names):
    """Stop unless every port name has a label in the top cell."""
    labelled = {label.text for label in cell.labels}
    missing = sorted(set(names) - labelled)
    if missing:
        raise LayoutError(f"{cell.name}: port label missing for {', '.join(missing)}")


class Layer:
    def __init__(self, name):
        self.name = name
        self.height = None
        self.thickness = None
        self.current = None

    @property
    def top(self):
        return self.height + self.thickness


def tech_layers(path=TECH_LEF):
    """Height over the substrate and thickness in um of every routing layer, and the DC
    current limit of every routing and cut layer (mA per um of width, mA per cut), from
    the kit's technology LEF."""
    if not os.path.isfile(path):
        raise LayoutError(f"kit technology LEF {path} not found")
    layers = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.replace(";", " ").split()
            if not words:
                continue
            if words[0] == "LAYER" and len(words) == 2:
                current = layers.setdefault(words[1], Layer(words[1]))
            elif words[0] == "END" and current is not None and words[1:2] == [current.name]:
                current = None
            elif current is None:
                continue
            elif words[0] == "HEIGHT":
                current.height = float(words[1])
            elif words[0] == "THICKNESS":
                current.thickness = float(words[1])
            elif words[:2] == ["DCCURRENTDENSITY", "AVERAGE"] and len(words) > 2:
                current.current = float(words[2])
    needed = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    for name in needed:
        layer = layers.get(name)
        if layer is None or None in (layer.height, layer.thickness, layer.current):
            raise LayoutError(f"{path}: no height, thickness or current limit for {name}")
    for name in ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]:
        if name not in layers or layers[name].current is None:
            raise LayoutError(f"{path}: no current limit for {name}")
    return layers
