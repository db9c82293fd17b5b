# One SG13_dev nmos into a GDS; run as klayout -zz -r pcell.py -rd gds=...
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("top")
device = layout.create_cell("nmos", "SG13_dev", {"w": "1u", "l": "0.13u", "ng": 1})
if device is None:
    raise RuntimeError("the SG13_dev library has no PCell nmos")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
layout.write(gds)
