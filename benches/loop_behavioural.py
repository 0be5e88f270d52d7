# ==============================================================================
# loop_behavioural.py  loop bring-up on behavioural blocks at tt
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spicelib import ROOT, BenchError, Corner, read_table, run_deck  # noqa: E402

T_REF       = 8e-9
PHASE_ERROR = 1e-9
VCTL_OFFSET = -0.05
CYCLES      = 115
KIT         = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice")
KIT_CELLS   = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# Each stage names the subcircuit used for each block.
STAGES = {
    "behavioural": {"pfd": "pfd_behav", "cpump": "cpump_behav", "lpf": "lpf_behav", "bias": None},
    "mixed":       {"pfd": "pfd",       "cpump": "cpump",       "lpf": "lpf",       "bias": "bias"},
}


def corner_files(folder):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {KIT} tt\n.temp 27\n.param vdd=1.8\n")
    netlist = folder / "cells.spice"
    names = ["pfd", "cpump", "lpf", "bias"]
    netlist.write_text("\n".join((ROOT / "circuits" / f"{name}.spice").read_text() for name in names
                                 if (ROOT / "circuits" / f"{name}.spice").is_file()))
    return Corner("tt_27C_1v80", "tt", 1.8, 27, "", folder, header, netlist)


def deck(corner, stage, kvco, vlock):
    blocks = STAGES[stage]
    vstart = vlock + VCTL_OFFSET
    # The feedback phase starts so that its first edge after the pump is
    # released lags the reference by the phase error.
    first_ref = 40e-9
    phase0 = 1 - (first_ref + PHASE_ERROR) / T_REF * 1.0 % 1
    bias = (f"xbias vbn vbp vmid vgb vthr vlo vhi vdd 0 {blocks['bias']}" if blocks["bias"]
            else "vbn vbn 0 0.7\nvmid vmid 0 0.85")
    stop = first_ref + (CYCLES + 0.5) * T_REF
    return f"""* kotep loop bring-up, {stage}
{corner.preamble("benches/behavioural/oscdiv.spice", "benches/behavioural/pfd.spice",
                 "benches/behavioural/cpump.spice", "benches/behavioural/lpf.spice")}
.include "{KIT_CELLS}"
vdd    vdd    0 1.8
vref   refsrc 0 pulse(0 1.8 {first_ref - T_REF * int(first_ref / T_REF + 1e-6)} 100p 100p {T_REF / 2 - 100e-12} {T_REF})
rref   refsrc ref 50
vcpen  cp_en  0 pwl(0 0 {first_ref - 2e-9} 0 {first_ref - 1.9e-9} 1.8)
vpre   preset 0 0
{bias}
xosc   vctl fb vdd 0 oscdiv_behav kvco={kvco} v0={vlock} phase0={phase0 % 1}
xpfd   ref fb up upb dn dnb vdd 0 {blocks['pfd']}
xpump  up upb dn dnb cp_en vctl vbn vdd 0 {blocks['cpump']}
xlpf   vctl vint preset vmid 0 {blocks['lpf']}
.ic v(vctl)={vstart} v(vint)={vstart}
.option method=trap
.tran 1p {stop} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {stage}.txt v(ref) v(fb) v(vctl)
.endc
.end
"""


def main(folder, stages):
    corner = corner_files(Path(folder))
    for stage in stages:
        run_deck(corner, stage, deck(corner, stage, 110e6, 0.85))
        data = read_table(corner.dir / f"{stage}.txt")
        ref = measure.crossings(data["time"], data["v(ref)"], 0.9, start=39e-9)
        fb = measure.crossings(data["time"], data["v(fb)"], 0.9, start=36e-9)
        offsets = measure.edge_offsets(ref, fb)
        print(f"{stage}: first {offsets[0] * 1e12:.1f} ps, final {offsets[-1] * 1e12:.2f} ps, "
              f"wander {measure.wander(offsets) * 1e12:.2f} ps over the last ten of {len(offsets)} cycles")
        np.savetxt(corner.dir / f"{stage}_offsets.csv", np.c_[ref[:len(offsets)], offsets], delimiter=",",
                   header="reference_edge_s,feedback_minus_reference_s", comments="")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: loop_behavioural.py FOLDER [STAGE...]")
    try:
        main(sys.argv[1], sys.argv[2:] or list(STAGES))
    except (BenchError, measure.MeasureError) as error:
        sys.exit(f"bring-up failed: {error}")
