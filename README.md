<!-- ============================================================================
     README.md            kotep eight-phase 4 GHz clock generator
     ============================================================================ -->

# Kotep

Kotep is an eight-phase 4 GHz clock generator for the receive front end of a
16 Gb/s quarter-rate serial receiver on SKY130, at 1.8 V ± 5 % from −40 to
125 °C. An integer-N charge-pump PLL (N = 32, 125 MHz reference) locks four
identical cross-coupled LC cores, which capacitors join in a ring: in phase
from each core to the next and in anti-phase from the last back to the first,
so adjacent outputs sit 180/4 = 45 degrees apart. Eight CML buffers carry the
phases down matched lines to the samplers. Every analog block is a
hand-written ngspice subcircuit on the kit's devices.

## 1 Block diagram

```
ref_in ─► ref buffer ─► PFD ─► pump ─► filter ─► vctl ─► osc_core (4 cores, Ccp ring) ◄─ 4 coils
   │                     ▲                                 │
   └─► ÷2 ─► clk_logic   └─ ÷8 ◄─ TSPC ÷2 ◄─ TSPC ÷2 ◄─ cml2cmos ◄─ tap 0
                            └─► ÷2 ─► fb_half ─► band and lock counter
taps 1, 2 ─► mode latches, clocked by tap 0 ─► mode_rot, mode_odd
core 0 ─► peak detector ─► comparator ─► amp_ok
vctl ─► two comparators at 0.35 V and 1.35 V ─► vctl_lo, vctl_hi
cores ─► 8 CML spine buffers ─► 150 Ω, 200 fF lines ─► 10 fF sampler loads (php0..7, phn0..7)
```

## 2 Results

The table below gives every figure measured so far. Each names the bench
and corner that made it, and all come from schematics (no layout exists yet).
The loop figures come from the two runs that the specification allows when
the whole transistor loop takes over 30 minutes a corner.

RESULTS_TABLE

Open items, including every row not met yet, are listed in
`signoff/pending`, which CI prints.

## 3 Use

Two commands serve on a fresh machine of the project's kind, from a clone:

| Command | What it does |
|---|---|
| `make lock-typical` | The main job: the transistor loop at the typical corner, and a PNG of its lock transient in `doc/plots/` |
| `make test` | Builds the netlist, runs the unit tests, runs `signoff run signoff/kotep.toml` whole, and prints `signoff/pending` |

`.ci/run` installs what the tests need and calls `make test`. Other targets
are `make bench BENCH=osc CORNER=tt_27C_1v80` for one bench at one corner,
and `make loop-behavioural` for the loop bring-up on behavioural blocks.

## 4 Tools

The project needs ngspice 45, Python 3 with NumPy, pytest and Matplotlib, the
SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on
the machine. `signoff run` judges every locked row of the specification at
each corner. Only a run whose last line is `SIGNOFF PASS` is signed off. A
last line of `SIGNOFF OPEN` means that everything that failed is on the
pending list, which CI accepts while the design is incomplete.

## 5 Layout of the repository

| Folder | Content |
|---|---|
| `circuits/` | One subcircuit a block, with `vco.spice` and `pll.spice` above them |
| `benches/` | Command benches run by `signoff`, the measurement code, and behavioural blocks for bring-up |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | Unit tests of the measurement code, with `cases/`, `fixtures/` and `faults/` |
| `tools/` | Netlist and plot generators |
| `doc/` | Design review record, design notes and plots |
