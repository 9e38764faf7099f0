# Multi-emitter npn13G2 from the kit's PCell
import os
import sys

import pya

pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [pdk, os.path.join(pdk, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers library SG13_dev

out = sys.argv[1]
emitters = int(sys.argv[2]) if len(sys.argv) > 2 else 3
print(f"layout: npn13G2 Nx={emitters} from the SG13_dev PCell")
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(f"npn13G2_nx{emitters}")
pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": emitters})
top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
print(f"layout: wrote {out}")
