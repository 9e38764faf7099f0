# Three-emitter npn13G2 from the kit's PCell
import os
import sys

import pya

pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [pdk, os.path.join(pdk, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers library SG13_dev

out = sys.argv[1]
print("layout: npn13G2 Nx=3 from the SG13_dev PCell")
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("npn13G2_nx3")
pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 3})
top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
print(f"layout: wrote {out}")
