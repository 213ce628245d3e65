"""One IHP PCell variant as a static cell of our own name in its own GDS (one KLayout session per variant)"""

import os
import sys

import pya

python_dir = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path.append(python_dir)
sys.path.append(os.path.join(python_dir, "pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

parameters = dict(item.split("=", 1) for item in params.split())

layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell(pcell, "SG13_dev", parameters)
if variant is None:
    sys.exit(f"SG13_dev has no PCell {pcell}")
static_index = layout.convert_cell_to_static(variant.cell_index())
layout.delete_cell(variant.cell_index())
layout.rename_cell(static_index, name)
layout.cell(static_index).write(out)
print(f"{name}: {pcell} {params}, bbox {layout.cell(static_index).dbbox()}")
