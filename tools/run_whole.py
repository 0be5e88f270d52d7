# ==============================================================================
# run_whole.py         single-run transistor loop at tt, outside signoff
# ==============================================================================
# Runs the loop bench's --whole form, which settles the loop on transistors
# alone, to record its CPU time against the 30-minute rule. It sets up the
# typical corner as signoff would, from the kit's combined models.

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["osc_core", "cml_buf", "cml_latch", "cml2cmos", "tspc_div2", "div8",
         "pfd", "cpump", "lpf", "bias", "peak_det", "amp_cmp"]


def main(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice")
    (folder / "header.spice").write_text(f".lib {kit} tt\n.temp 27\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text("\n".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS))
    os.environ.update({"SIGNOFF_CORNER": "tt_27C_1v80", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
                       "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "", "SIGNOFF_DIR": str(folder),
                       "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice")})
    sys.path.insert(0, str(ROOT / "benches"))
    import loop
    loop.main(whole=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: run_whole.py FOLDER")
    main(sys.argv[1])
