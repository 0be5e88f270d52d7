# ==============================================================================
# trim.py              tail code that the amplitude trim leaves
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import fit  # noqa: E402
from spicelib import BenchError  # noqa: E402


def tail_code(corner, design, kit):
    """Tail code that the amplitude trim leaves, from the swing at band 8 and the detector's trip."""
    folder = Path(corner.dir)
    amps = [blocks.Run(f"amp_{code}", 8, None, code) for code in blocks.AMP_CODES]
    edges, chain, nets = blocks.edges_deck(corner, design, kit)
    blocks.parallel([(blocks.simulate, (corner, "osc_amps", blocks.oscillator_deck(corner, design, amps))),
                     (blocks.simulate, (corner, "edges", edges))])
    trip = blocks.analyse_edges(folder, corner.vdd, chain, nets)["amp_trip"]
    amplitude = {}
    for code in blocks.AMP_CODES:
        run = blocks.analyse_oscillation(folder / f"amp_{code}.txt", dying=True)
        amplitude[code] = run["amp"] if run else 0.0
    measured = sorted(amplitude)
    table = np.interp(list(blocks.CODES), measured, [amplitude[code] for code in measured])
    tail = fit.trim_code(table, trip, blocks.START_CODE)
    if tail is None:
        raise BenchError(f"the swing at code {blocks.START_CODE} does not reach the detector's trip")
    return tail
