import os
import sys

# KIT PCELL LIBRARY
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402, F401

# npn13G2 at the origin, ptap1 with its lower left corner at (x, 0)
path, tie_x = sys.argv[1], float(sys.argv[2])
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")
npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
top.insert(pya.CellInstArray(npn.cell_index(), pya.Trans()))
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
top.insert(pya.CellInstArray(ptap.cell_index(), pya.Trans(pya.Vector(round(tie_x / layout.dbu), 0))))
layout.write(path)
