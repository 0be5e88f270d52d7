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

The table below gives every figure measured so far, from
`signoff run signoff/kotep.toml` as `make test` runs it. Each names the bench
and corner that made it, and all come from schematics (no layout exists yet).
The loop figures come from the two runs that the specification allows when
the whole transistor loop takes over 30 minutes a corner.

| Row | Specification limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Bench and run |
|---|---|---|---|---|---|
| tuning_low | at most 3.9 GHz | 3.532 GHz | no result | 3.727 GHz | osc |
| tuning_high | at least 4.1 GHz | 4.443 GHz | no result | 4.611 GHz | osc |
| band_overlap | at least 10 MHz | 76.5 MHz | no result | 74.8 MHz | osc |
| mode_decode | 0 misread modes | 0 | 0 | 0 | mode |
| divider_range | 0 miscounts | 0 | 2 (4.5, 5.0 GHz) | 0 | divider |
| lock_typical, lock_corners | wander at most 5 ps | 1.45 ps | 1.11 ps | 0.46 ps | loop, settling run |
| lock_count | 0 | 0 | 0 | 0 | loop, transistor run |
| lock_sign | 0 | 0 | 0 | 0 | loop, transistor run |
| pll_power | at most 40 mW | 27.9 mW | 21.9 mW | 35.8 mW | loop, transistor run |
| spine_power | reported | 39.1 mW | 30.3 mW | 49.6 mW | loop, transistor run |

The oscillator bench also gives, at tt, a Kvco of 159 MHz/V at vmid on band
6, a tail current of 1.59 mA per core at code 15, a tank swing of 0.29 to
0.40 V per side over tail codes 11 to 15, and at most 1.47 V across a
varactor oxide. The loop bench measured, at tt, 164 MHz/V at its lock
point of 0.837 V on band 6 and 0.87 pF that the oscillator puts on
vctl. Its CPU time in the last CI run was 14.7 minutes at tt, 16.4 at ss
(band 3) and 19.9 at ff (band 10), and the whole of `make test` took about
21 minutes on 8 cores. A row without a result at a
corner has no figure there because its bench stopped, and it is listed as
open.

The single-run form of the loop bench (`make loop-whole`), every block on
transistors from the same start, took 64.1 minutes of ngspice analysis time
at tt for 968 ns, more than the 30 minutes a corner that the specification
allows, which is why the loop rows come from two runs. That single run also
locked, with 1.88 ps of wander, no count error, no wrong-sign correction and
27.4 mW of PLL power, before the bias start-up fix of the slow corner (see `doc/notes/loop-run-time.rst`). The
bring-up of the loop on behavioural blocks is recorded in
`doc/notes/loop-bring-up.rst`.

The loop filter is R = 16 kOhm, C1 = 24 pF and a drawn C2 of 0.1 pF, with
Icp = 170 uA. The oscillator's own load on vctl serves as the rest of C2.
With the gain above, `model/loopcalc.py` gives about 3.2 MHz of closed-loop
bandwidth and 62 degrees of phase margin. These are hand calculations of
the model, not yet the blocks bench that the specification's bandwidth and
phase margin rows need.

The two plots below are generated, the lock transient by `tools/plot_lock.py`
from the loop bench's tt run and the tuning curves by `tools/plot_bands.py`
from the oscillator bench's tt run of `make osc-drift`.

![Lock transient at tt](doc/plots/lock_transient.png)

![Tuning curves at tt](doc/plots/tuning_tt.png)

Open items, including every row not met yet, are listed in
`signoff/pending`, which CI prints.

## 3 Use

Two commands serve on a fresh machine of the project's kind, from a clone:

| Command | What it does |
|---|---|
| `make lock-typical` | The main job: the transistor loop at the typical corner, and a PNG of its lock transient in `doc/plots/` |
| `make test` | Builds the netlist, runs the unit tests, runs `signoff run signoff/kotep.toml` whole, and prints `signoff/pending` |

Both install the Python packages they use from PyPI first. `.ci/run`
installs any missing system tools and calls `make test`. Other targets are
`make bench BENCH=osc CORNER=tt_27C_1v80` for one bench at one corner,
`make loop-behavioural` for the loop bring-up on behavioural blocks,
`make loop-whole` for the single-run transistor loop at tt and
`make osc-drift` for the fixed-band drift over temperature. Their results
are recorded in `doc/notes/`.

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
| `model/` | Loop calculator (crossover, phase margin, bandwidth) |
| `tools/` | Netlist and plot generators, and drivers for the longer runs |
| `doc/` | Design review record, design notes and plots |
