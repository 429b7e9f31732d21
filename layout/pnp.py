# ----------------------------------------------------------------------------
# pnp.py   the kit's pnpMPA cell for the bias generator
# ----------------------------------------------------------------------------
# Magic's own pnpMPA generator writes a GDS whose extraction takes the base
# ring for substrate, so the bandgap diodes are the kit's KLayout PCell.
# Magic reads this cell with gds readonly and places it as it is.
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("pnp_mpa")
device = layout.create_cell("pnpMPA", "SG13_dev", {"w": "2u", "l": "2u"})
if device is None:
    raise SystemExit("pnp.py: the SG13_dev library has no pnpMPA")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
layout.flatten(top.cell_index(), -1, True)

# Pin shapes and text would become stray labels in the block
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype == 2 or info.layer == 63:
        top.shapes(index).clear()

layout.write(out)
