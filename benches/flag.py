#!/usr/bin/env python3
# ==============================================================================
# flag.py              thresholds and chatter band of the vctl flags
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from blocks import simulate  # noqa: E402
from measure import MeasureError  # noqa: E402
from pump import corner_file  # noqa: E402
from spicelib import BenchError, Corner, figure, read_table, time_figures  # noqa: E402

HERE  = Path(__file__).resolve().parent
DECK  = HERE / "flag_unit.sp"
EARLY = 1e-9         # flag read this long before each rising clock edge
FLAGS = {"low": "vctl_lo", "high": "vctl_hi"}
TAPS  = {"low": "vlo", "high": "vhi"}

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def decisions(t, clock, flag, sense, vdd):
    """Flag and sensed level of every clock cycle.

    The flag is read just before the next rising edge, and the sensed level at
    the edge that made the decision."""
    t, clock, flag, sense = (np.asarray(x, dtype=float) for x in (t, clock, flag, sense))
    if not (t.ndim == 1 and t.shape == clock.shape == flag.shape == sense.shape and len(t) > 1):
        raise MeasureError("decisions need equal series of two points or more")
    if not np.all(np.isfinite(np.c_[t, clock, flag, sense])) or np.any(np.diff(t) <= 0):
        raise MeasureError("decision series garbled")
    edges = measure.crossings(t, clock, vdd / 2, "rise")
    if len(edges) < 3:
        raise MeasureError("fewer than three clock edges")
    made, read = edges[:-1], edges[1:] - EARLY
    return np.interp(made, t, sense), np.interp(read, t, flag) > vdd / 2, made


def band(level, state, entering=True):
    """Threshold and chatter band of one ramp through a flag.

    On a ramp into the flag the threshold is the level of the first set, and
    the band spans the levels from the first set to the last clear. On a ramp
    out of it, the roles of set and clear swap. A flag that changes once has
    no band."""
    level, state = np.asarray(level, dtype=float), np.asarray(state, dtype=bool)
    if level.shape != state.shape or level.ndim != 1 or len(level) < 2:
        raise MeasureError("band needs equal series of two samples or more")
    reached = state if entering else ~state
    if reached[0]:
        raise MeasureError("flag already in its end state at the start of the ramp")
    if not np.any(reached):
        raise MeasureError("flag never changed on its ramp")
    if not reached[-1]:
        raise MeasureError("flag not in its end state at the end of the ramp")
    first = np.nonzero(reached)[0][0]
    last = np.nonzero(~reached)[0][-1]
    width = abs(level[last] - level[first]) if last > first else 0.0
    changes = int(np.count_nonzero(state[1:] != state[:-1]))
    return float(level[first]), float(width), changes


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def ramp_windows(deck):
    """Start and stop of the four ramps, from the deck's own parameters."""
    values = {}
    for name in ("hold", "ramp"):
        found = re.search(rf"(?m)^\.param\s+{name}\s*=\s*([\d.]+)u\s*$", deck)
        if not found:
            raise BenchError(f"flag_unit.sp: no .param {name} in microseconds")
        values[name] = float(found[1]) * 1e-6
    hold, ramp = values["hold"], values["ramp"]
    return {"low_in": (hold, hold + ramp), "low_out": (hold + ramp, hold + 2 * ramp),
            "high_in": (2 * hold + 2 * ramp, 2 * hold + 3 * ramp),
            "high_out": (2 * hold + 3 * ramp, 2 * hold + 4 * ramp)}


def main():
    corner = Corner.from_env()
    folder = Path(corner.dir)
    folder.mkdir(parents=True, exist_ok=True)
    corner_file(corner, folder)
    deck = DECK.read_text()
    simulate(corner, "flag_unit", deck, minutes=40)
    data = read_table(folder / "flag.txt")
    windows = ramp_windows(deck)

    for flag, net in FLAGS.items():
        level, state, made = decisions(data["time"], data["v(clk_logic)"], data[f"v({net})"],
                                       data["v(vint)"], corner.vdd)
        tap = np.interp(made, data["time"], data[f"v({TAPS[flag]})"])
        for way, entering in (("in", True), ("out", False)):
            start, stop = windows[f"{flag}_{way}"]
            inside = (made >= start) & (made < stop)
            if np.count_nonzero(inside) < 2:
                raise MeasureError(f"fewer than two decisions on the {flag} ramp {way}")

            # A flag that never decides leaves its row without a figure, and
            # the other ramps are still reported.
            if not np.any(state[inside] != state[inside][0]):
                held = "set" if state[inside][0] else "clear"
                print(f"# {FLAGS[flag]} stayed {held} over its ramp {way}, {int(np.count_nonzero(inside))} decisions")
                figure(f"{flag}_{way}_changes", 0)
                continue
            threshold, width, changes = band(level[inside], state[inside], entering)
            offset = band(level[inside] - tap[inside], state[inside], entering)[0]
            figure(f"{flag}_{way}_v", threshold)
            figure(f"{flag}_{way}_offset_mv", offset * 1e3)
            figure(f"{flag}_{way}_band_mv", width * 1e3)
            figure(f"{flag}_{way}_changes", changes)



if __name__ == "__main__":
    try:
        main()
        time_figures()
    except (BenchError, MeasureError, KeyError) as error:
        print(f"flag bench failed: {error}", file=sys.stderr)
        sys.exit(1)
