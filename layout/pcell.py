# One kit PCell to GDS
#
# Run by KLayout: klayout -zz -rd pcell=rppd -rd cell=NAME -rd values="w=16u;l=1.2u" -rd path=OUT.gds -r layout/pcell.py
# with KLAYOUT_PATH pointing at the kit's klayout folder, so that the SG13_dev library is loaded.

import pya

values = dict(item.split("=", 1) for item in values.split(";") if item)  # noqa: F821 (set by -rd)

# Draw the device in a layout of the kit's technology
layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("the SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
declaration = library.layout().pcell_declaration(pcell)  # noqa: F821
if declaration is None:
    raise SystemExit(f"SG13_dev has no PCell {pcell}")  # noqa: F821
known = {parameter.name for parameter in declaration.get_parameters()}
unknown = set(values) - known
if unknown:
    raise SystemExit(f"{pcell} has no parameter {', '.join(sorted(unknown))}")  # noqa: F821
variant = layout.create_cell(pcell, "SG13_dev", values)  # noqa: F821
if variant is None:
    raise SystemExit(f"KLayout could not draw {pcell} with {values}")  # noqa: F821

# Flatten it into one cell of the given name
top = layout.create_cell(cell)  # noqa: F821
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
if top.bbox().empty():
    raise SystemExit(f"{pcell} with {values} drew nothing")  # noqa: F821
top.write(path)  # noqa: F821
print(f"wrote {path}: {cell} {top.dbbox()}")  # noqa: F821
