"""Write one kit PCell to a GDS file.

Runs in the kit's KLayout Python ($PYTHON_EXE), one device a call, since the
kit's PCells are generated one at a time. layout/core.py calls it for each
device that it places and reads the files back with gdstk.

    $PYTHON_EXE layout/pcells.py OUT.gds NAME KEY=VALUE ...

NAME is a PCell of the kit's library SG13_dev (nmos, pmos, cmim, ptap1, ntap1,
via_stack, ...). Values are passed as strings, as the kit's PCells expect;
integers (ng=2) are passed as integers. The device lands flattened in a top
cell named after the file.
"""

import os
import sys
from pathlib import Path


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    out, name, pairs = Path(argv[0]), argv[1], argv[2:]
    params = {}
    for pair in pairs:
        key, sep, value = pair.partition("=")
        if not sep or not key:
            print(f"pcells: '{pair}' is not KEY=VALUE", file=sys.stderr)
            return 2
        params[key] = int(value) if value.lstrip("-").isdigit() else value
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    sys.path[:0] = [str(kit / "python"),
                    str(kit / "python" / "pycell4klayout-api" / "source" / "python")]
    import pya  # noqa: E402
    import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(out.stem)
    device = layout.create_cell(name, "SG13_dev", params)
    if device is None:
        print(f"pcells: SG13_dev has no PCell {name}", file=sys.stderr)
        return 1
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        print(f"pcells: {name} {params} drew nothing", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
