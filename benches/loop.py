# ==============================================================================
# loop.py              closed loop from a phase offset, two runs
# ==============================================================================
# The whole transistor loop needs about 0.85 us to settle, which takes ngspice
# well over 30 minutes at one corner on one core (see the loop run-time note
# in doc/notes). The bench therefore settles the loop with the oscillator and
# dividers behavioural, fitted in this command to open-loop runs of the
# transistor deck at the same corner, and runs ten reference cycles on
# transistors alone, started in lock, for the count and the correction sign.
# The real-number model, fitted in the same command, then takes the settling
# run's phase step for the comparison. With --whole it runs the single
# transistor deck instead.

import concurrent.futures
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spicelib import (OPERATING_POINT, ROOT, SHUNT, BenchError, Corner, check_operating_point,  # noqa: E402
                      figure, read_table, run_deck, time_figures)

# The loop model shares its file name with this bench, so it is loaded under its own name.
_spec = importlib.util.spec_from_file_location("loop_model", ROOT / "model" / "loop.py")
loop_model = importlib.util.module_from_spec(_spec)
sys.modules["loop_model"] = loop_model
_spec.loader.exec_module(loop_model)
import blocks  # noqa: E402
import fit  # noqa: E402
import trim  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

F_REF        = 125e6
N_DIV        = 32
T_REF        = 1 / F_REF
T_ENABLE     = 40e-9      # pump released once the cores and dividers run
PRE_STOP     = 52e-9
FIT_FROM     = 25e-9
VCTL_STEP    = 0.1
FIT_RUNS     = 4          # open-loop runs at most
FIT_CLOSE    = 0.02       # secant step small enough to stop
PHASE_ERROR  = 1e-9       # feedback late at the first enabled edge
VCTL_OFFSET  = -0.05      # below the lock value
CYCLES       = 115        # enabled reference cycles of the settling run
CHECK        = 10         # enabled reference cycles of the transistor run
STEP_MAX     = 5e-12      # 50 points a cycle at 4 GHz
LAST         = 10
DEAD         = 2e-12

# First band tried at each process corner, the lock band that this bench
# settles on with the redrawn core. Tank capacitance is linear in the code,
# so the band nearest the target at vmid is picked on 1/f^2. BAND_SHARE is one
# code's share of the tank at 4 GHz (23.5 fF a side against 879 fF, from the
# oscillator bench); after a second run the bench uses the share it measured.
# The tail code is the one that the amplitude trim leaves at this corner,
# found by the blocks bench's rule before the first transistor run.
PRESET_BAND = {"tt": 6, "ss": 4, "ff": 9}
BAND_SHARE  = 0.0267
BAND_TRIES  = 3
TAIL_CODE   = {}         # corner name -> trimmed code, set by main

FILTER_NET  = "vint"       # integrating node of the filter, behind R
FLAG_SPAN   = 0.03       # ramp from 30 mV inside each flag to 30 mV beyond it
FLAG_RATE   = 20e3       # V/s, 0.8 mV of lag through the comparator's 40 ns input filter
FLAG_HOLD   = 2e-6       # settling of R and C1 before each ramp
# Steps of 0.5 to 1 ns let the comparators' kick integrate with an error that
# changes with each decision, and the flags then chatter over 10 mV or more.
FLAG_STEP   = 100e-12    # largest time step of the flags run
FOLLOW      = (0.25, 1.45)
# Output switches of the pump, whose drain currents make its output current.
# ngspice gives a conducting pfet's id as positive out of its drain.
PUMP_UP     = "@m.xpll.xpump.xsu1.msky130_fd_pr__pfet_01v8[id]"
PUMP_DOWN   = "@m.xpll.xpump.xsd1.msky130_fd_pr__nfet_01v8[id]"
KIT_CELLS   = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PORTS = ("ref_in clk_logic fb_half amp_ok vctl_lo vctl_hi mode_rot mode_odd "
         "band0 band1 band2 band3 amp0 amp1 amp2 amp3 en0 en1 en2 en3 cp_en vctl_preset "
         + " ".join(f"php{k}" for k in range(8)) + " " + " ".join(f"phn{k}" for k in range(8))
         + " vctl vdd vspine 0")


# Model of the settling run. The tank is written as the model's tables with
# the coil and coupling of the plan, and sized so that the fitted band runs
# at f0 + kvco (vctl - v0), as the settling run's oscillator does.
MODEL       = ROOT / "build" / "model" / "kotep_model"
L_COIL      = 1.8e-9
C_CCP       = 400e-15
BANK_STEP   = 23.5e-15
MODEL_VCTL  = np.linspace(0.0, 1.0, 11)    # share of vdd
AMP_TABLE   = np.clip(0.04 + 0.0275 * (np.arange(16) - 1), 0, None)
OFFSETS     = "cycle,feedback_minus_reference_s"

ANALYSIS_SECONDS = {}


def simulate(corner, name, deck, minutes=30):
    """Run one deck and keep ngspice's own analysis time for it."""
    log = run_deck(corner, name, deck, minutes)
    check_operating_point(name, log)
    spent = [float(line.split()[-1]) for line in log.splitlines() if re.match(r"\s*Total analysis time", line)]
    if not spent:
        raise BenchError(f"{name}: ngspice printed no analysis time")
    ANALYSIS_SECONDS[name] = spent[0]
    return log


def reference_delay(first_edge):
    """Delay of a 125 MHz pulse source whose edges include first_edge."""
    return first_edge - T_REF * np.floor(first_edge / T_REF + 1e-6)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def controls(corner, band, staggered=True):
    vdd = corner.vdd
    if corner.name not in TAIL_CODE:
        raise BenchError(f"no trimmed tail code for {corner.name}")
    tail = TAIL_CODE[corner.name]
    code = {**{f"band{bit}": (band >> bit) & 1 for bit in range(4)},
            **{f"amp{bit}": (tail >> bit) & 1 for bit in range(4)}}
    lines = [f"v{node:<8} {node:<8} 0 {vdd * level}" for node, level in code.items()]
    # Staggered core enable, in the order that starts the +45 degree mode
    if staggered:
        lines += [f"ven{k}     en{k}      0 pwl(0 0 {0.2 + 0.3 * k:.1f}n 0 {0.3 + 0.3 * k:.1f}n {vdd})" for k in range(4)]
    else:
        lines += [f"ven{k}     en{k}      0 {vdd}" for k in range(4)]
    return "\n".join(lines)


def supplies_and_reference(corner, ref_delay, enable):
    vdd = corner.vdd
    enable_source = f"pwl(0 0 {enable} 0 {enable + 100e-12} {vdd})" if enable is not None else "0"
    return f"""vdd      vdd      0 {vdd}
vspine   vspine   0 {vdd}
vref     refsrc   0 pulse(0 {vdd} {ref_delay} 100p 100p {T_REF / 2 - 100e-12} {T_REF})
rref     refsrc   ref_in 50
vcpen    cp_en    0 {enable_source}
vpreset  vctl_preset 0 0"""


def holds(vctl, zero, release, prefix):
    """Bench switches that hold both filter nodes until the pump is released.

    They stand in for .ic, which at ff_n40C_1v89 left ngspice without an
    operating point once the limit comparators sat on the integrating node
    (see the note on the comparator load). The cores' start-up also pumps
    charge through the varactors onto vctl while the loop is open."""
    return f"""vhold    hold     0 {vctl}
vholdint holdint  0 {zero}
vholdon  holdon   0 pwl(0 1 {release} 1 {release + 100e-12} 0)
shold    hold     vctl holdon 0 holdswitch
sholdint holdint  {prefix}{FILTER_NET} holdon 0 holdswitch
.model holdswitch sw(vt=0.5 vh=0.1 ron=100 roff=1e12)"""


def transistor_deck(corner, band, name, vctl_start, zero_start, ref_delay, stop, enable):
    """The whole analog part. vctl is held at its start value until the pump is
    enabled, or for the whole run when it never is."""
    cells = os.path.expandvars(KIT_CELLS)
    release = enable if enable is not None else 2 * stop
    return f"""* kotep loop on transistors, {name}, {corner.name}
{corner.preamble("circuits/vco.spice", "circuits/pll.spice")}
.include "{cells}"

{supplies_and_reference(corner, ref_delay, enable)}
{controls(corner, band)}

xpll {PORTS} pll

{holds(vctl_start, zero_start, release, "xpll.")}
{detector_cleared("xpll.")}
{divider_cleared("xpll.")}
.option method=trap {SHUNT}
.save v(xpll.ref) v(xpll.fb) v(xpll.xp0) v(xpll.xn0) v(vctl) v(xpll.{FILTER_NET}) v(vctl_lo) v(vctl_hi) i(vdd) i(vspine) {PUMP_UP} {PUMP_DOWN}
.tran 1p {stop} 0 {STEP_MAX}
.control
set wr_singlescale
set wr_vecnames
{OPERATING_POINT}
run
rusage everything
let pump = {PUMP_UP} - {PUMP_DOWN}
wrdata {name}.txt v(xpll.ref) v(xpll.fb) v(xpll.xp0) v(xpll.xn0) v(vctl) v(xpll.{FILTER_NET}) v(vctl_lo) v(vctl_hi) i(vdd) i(vspine) pump
.endc
.end
"""


def detector_cleared(prefix):
    """Both detector flops cleared at the operating point.

    Otherwise a flop starts in whichever state the operating point finds. At
    ff_n40C_1v89 the down flop started set, so the first reference edge only
    cleared it, the detector then paired each feedback edge with the next
    reference edge, and a run started in lock pumped the wrong way."""
    return f".ic v({prefix}xpfd.qd)=0 v({prefix}xpfd.qu)=0"


def divider_cleared(prefix):
    """The divider's slave nodes and dynamic stages cleared at the operating point.

    Otherwise each deck's operating point leaves the divider in a state of its
    own. At ff_n40C_1v89 the band and open-loop runs started with fb low and
    the transistor run with fb high, 12 oscillator cycles apart, so the
    reference edge placed from the open-loop runs came 4 ns from the feedback
    edge in place of 1 ns."""
    nodes = [f"{prefix}xdiv8.s{k}" for k in (1, 2, 3)] + [f"{prefix}xdiv2{stage}.d" for stage in "ab"]
    return ".ic " + " ".join(f"v({node})=0" for node in nodes)


def load_deck(corner, band, vctl):
    """The oscillator's load on vctl, by .ac at the operating point and over the swing."""
    kicks = "\n".join(f"ikick{k} xn{k} xp{k} pulse(0 4m {100e-12 + k * 31.25e-12:.4e} 20p 20p 40p 1)" for k in range(4))
    return f"""* kotep oscillator load on vctl, {corner.name}
{corner.preamble("circuits/vco.spice")}
.option method=trap {SHUNT}
vdd   vdd  0 {corner.vdd}
vctl  vctl_base 0 dc {vctl} ac 1
vpulse vctl vctl_base dc 0 {fit.load_pulse()}
{controls(corner, band, staggered=False)}
xbias vbn vbp vmid vgb vthr vlo vhi vdd 0 bias
xvco  xp0 xp1 xp2 xp3 xn0 xn1 xn2 xn3 vctl vgb band0 band1 band2 band3 amp0 amp1 amp2 amp3 en0 en1 en2 en3 vbp vdd 0 vco
{kicks}
.control
{OPERATING_POINT}
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let cload = -imag(i(vctl))/(2*pi*1e6)
print cload
destroy all
tran {STEP_MAX:g} {fit.LOAD_STOP:g} {fit.LOAD_WINDOWS[0][0] - 0.3e-9:g} {STEP_MAX:g}
rusage everything
wrdata vctl_load.txt v(xp0) v(xn0) v(vctl) i(vpulse)
.endc
.end
"""


def swing_load(path):
    """The oscillator's load on vctl over the swing, from the pulse run of load_deck."""
    data = read_table(path)
    t = data["time"]
    tank = data["v(xp0)"] - data["v(xn0)"]
    frequency = measure.frequency(t, tank, 0.0, *fit.LOAD_WINDOWS[0])
    # ngspice gives the current into the pulse source's + pin, which is vctl
    return fit.swing_capacitance(t, data["v(vctl)"], -data["i(vpulse)"], 1 / frequency, fit.LOAD_WINDOWS)


def filter_values(top=ROOT / "circuits" / "pll.spice"):
    """R, C1 and C2 of the top level's filter, so that the settling run uses the same values."""
    found = re.search(r"(?m)^xfilter\s.*?\blpf\s+(r=\S+\s+c1=\S+\s+c2=\S+)\s*$", Path(top).read_text())
    if not found:
        raise BenchError(f"no filter values on the xfilter line of {top}")
    return found[1]


def flags_deck(corner):
    """Both vctl comparators on the filter's integrating node, vctl ramped through each ladder flag.

    The pump sits idle on vctl, so that the DC sweep shows how closely the
    integrating node follows vctl with its idle currents flowing."""
    vdd = corner.vdd
    low, high = 7 / 36 * vdd, 27 / 36 * vdd
    ramp = FLAG_SPAN * 2 / FLAG_RATE
    points = [(0, low + FLAG_SPAN), (FLAG_HOLD, low + FLAG_SPAN), (FLAG_HOLD + ramp, low - FLAG_SPAN),
              (FLAG_HOLD + ramp + 10e-9, high - FLAG_SPAN), (2 * FLAG_HOLD + ramp, high - FLAG_SPAN),
              (2 * FLAG_HOLD + 2 * ramp, high + FLAG_SPAN)]
    cells = os.path.expandvars(KIT_CELLS)
    return f"""* kotep vctl flags on the integrating node, {corner.name}
{corner.preamble()}
.include "{cells}"

vdd      vdd      0 {vdd}
vctl     vctl     0 dc {low + FLAG_SPAN} pwl({" ".join(f"{t:.9g} {v:.6f}" for t, v in points)})
vref     refsrc   0 pulse(0 {vdd} 1n 100p 100p {T_REF / 2 - 100e-12} {T_REF})
rref     refsrc   ref_in 50

xbias    vbn vbp vmid vgb vthr vlo vhi vdd 0 bias
xrefbuf  ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
xrefhalf ref clk_logic_n 0 0 vdd vdd clk_logic clk_logic_n sky130_fd_sc_hd__dfxbp_1
xpump    0 vdd 0 vdd 0 vctl vbn vdd 0 cpump
xfilter  vctl {FILTER_NET} 0 vmid 0 lpf {filter_values()}
xlocmp   vlo {FILTER_NET} clk_logic vctl_lo vdd 0 amp_cmp
xhicmp   {FILTER_NET} vhi clk_logic vctl_hi vdd 0 shift_cmp

.option method=trap {SHUNT}
.control
set wr_singlescale
set wr_vecnames
dc vctl {FOLLOW[0]} {FOLLOW[1]} 0.05
let follow_mv = 1e3 * vecmax(abs(v({FILTER_NET}) - v(vctl)))
print follow_mv
tran 100p {points[-1][0]:.9g} 0 {FLAG_STEP:g}
rusage everything
wrdata flags.txt v({FILTER_NET}) v(vctl_lo) v(vctl_hi) v(vlo) v(vhi)
.endc
.end
""", points


def model_blocks_deck(corner, vlock):
    """Pump currents at the lock point, the filter with both comparators on its
    integrating node, and the detector's reset pulse, for the model."""
    vdd = corner.vdd
    cells = os.path.expandvars(KIT_CELLS)
    edge = f"pulse(0 {vdd} 2n 100p 100p {T_REF / 2 - 100e-12} {T_REF})"
    return f"""* kotep blocks for the model, {corner.name}
{corner.preamble()}
.include "{cells}"

vdd      vdd      0 {vdd}
xbias    vbn vbp vmid vgb vthr vlo vhi vdd 0 bias

* pumps held in up and in down at the lock point
vlock    lock     0 {vlock}
xpumpu   vdd 0 0 vdd vdd outu vbn vdd 0 cpump
xpumpd   0 vdd vdd 0 vdd outd vbn vdd 0 cpump
vamu     outu     lock 0
vamd     outd     lock 0

* filter, with the comparators' inputs on its integrating node
vfctl    fctl     0 dc {vlock} ac 1
xfilter  fctl fint 0 vmid 0 lpf {filter_values()}
xlocmp   vlo fint 0 lo_out vdd 0 amp_cmp
xhicmp   fint vhi 0 hi_out vdd 0 shift_cmp

* detector with aligned edges through kit buffers
vr       rs       0 {edge}
vf       fs       0 {edge}
xbr      rs 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbf      fs 0 0 vdd vdd fb  sky130_fd_sc_hd__buf_2
xpfd     ref fb up upb dn dnb vdd 0 pfd

.option method=trap {SHUNT}
.control
set wr_singlescale
set wr_vecnames
op
let i_up_a = i(vamu)
let i_dn_a = -i(vamd)
print i_up_a i_dn_a
ac dec 20 1e4 1e8
let zr = real(-1/i(vfctl))
let zi = imag(-1/i(vfctl))
wrdata model_filter.txt zr zi
tran 5p 30n 0 5p
meas tran t_reset_s trig v(up) val={vdd / 2} rise=3 targ v(up) val={vdd / 2} fall=3
rusage everything
.endc
.end
"""


def settling_deck(corner, fit, vctl_start, ref_delay, stop, enable, phase0):
    cells = os.path.expandvars(KIT_CELLS)
    return f"""* kotep settling run, behavioural oscillator and dividers, {corner.name}
{corner.preamble("benches/behavioural/oscdiv.spice")}
.include "{cells}"

{supplies_and_reference(corner, ref_delay, enable)}

xbias    vbn vbp vmid vgb vthr vlo vhi vdd 0 bias
xrefbuf  ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
xrefhalf ref clk_logic_n 0 0 vdd vdd clk_logic clk_logic_n sky130_fd_sc_hd__dfxbp_1
xlocmp   vlo {FILTER_NET} clk_logic vctl_lo vdd 0 amp_cmp
xhicmp   {FILTER_NET} vhi clk_logic vctl_hi vdd 0 shift_cmp
xosc     vctl fb vdd 0 oscdiv_behav f0={fit['f0']} kvco={fit['kvco']} v0={fit['v0']} cvctl={fit['cload']} phase0={phase0}
xpfd     ref fb up upb dn dnb vdd 0 pfd
xpump    up upb dn dnb cp_en vctl vbn vdd 0 cpump
xfilter  vctl {FILTER_NET} vctl_preset vmid 0 lpf {filter_values()}

{holds(vctl_start, vctl_start, enable, "")}
.option method=trap {SHUNT}
.tran 1p {stop} 0 20p
.control
set wr_singlescale
set wr_vecnames
{OPERATING_POINT}
run
rusage everything
wrdata settling.txt v(ref) v(fb) v(vctl) v({FILTER_NET}) v(vctl_lo) v(vctl_hi)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def edges(data, node, vdd, start=None):
    return measure.crossings(data["time"], data[f"v({node})"], vdd / 2, "rise", start=start)


def free_run(corner, band, name, vctl):
    """The loop open, for the oscillator frequency and the feedback edges."""
    simulate(corner, name, transistor_deck(corner, band, name, vctl, vctl, 0.0, PRE_STOP, None))
    data = read_table(corner.dir / f"{name}.txt")
    tank = data["v(xpll.xp0)"] - data["v(xpll.xn0)"]
    frequency = measure.frequency(data["time"], tank, 0.0, start=FIT_FROM)
    return frequency, edges(data, "xpll.fb", corner.vdd)


def flag_threshold(t, sense, flag, level, start, stop):
    """Value of sense where flag first rises between start and stop.

    The flag must be low at start, so that a comparator stuck high or set by
    the wrong side of the ramp does not pass for a threshold."""
    t, sense, flag = (np.asarray(x, dtype=float) for x in (t, sense, flag))
    if not (t.ndim == 1 and t.shape == sense.shape == flag.shape and len(t) > 1):
        raise BenchError("flag threshold needs equal series of two points or more")
    if not np.all(np.isfinite(np.c_[t, sense, flag])) or np.any(np.diff(t) <= 0):
        raise BenchError("flag threshold series garbled")
    if not t[0] <= start < stop <= t[-1]:
        raise BenchError("flag window lies outside the run")
    if np.interp(start, t, flag) > level:
        raise BenchError("flag already set at the start of its ramp")
    rises = measure.crossings(t, flag, level, "rise", start=start, stop=stop)
    if not len(rises):
        raise BenchError("flag never set on its ramp")
    return float(np.interp(rises[0], t, sense))


def flags_run(corner):
    """Thresholds of both vctl flags as sensed on the integrating node, and how closely it follows vctl."""
    deck, points = flags_deck(corner)
    log = simulate(corner, "flags", deck)
    found = re.search(r"(?m)^follow_mv\s*=\s*(\S+)", log)
    if not found:
        raise BenchError("flags: no follow_mv in the log")
    data = read_table(corner.dir / "flags.txt")
    level = corner.vdd / 2
    low = flag_threshold(data["time"], data[f"v({FILTER_NET})"], data["v(vctl_lo)"], level, points[1][0], points[2][0])
    high = flag_threshold(data["time"], data[f"v({FILTER_NET})"], data["v(vctl_hi)"], level,
                          points[4][0], points[5][0])
    return {"low": low, "high": high, "follow_mv": float(found[1]),
            "ladder_low": float(np.interp(points[1][0], data["time"], data["v(vlo)"])),
            "ladder_high": float(np.interp(points[4][0], data["time"], data["v(vhi)"]))}


def read_offsets(path):
    """Offsets of a CSV written as the settling run's and the model's, one a reference cycle from cycle 0."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].replace(" ", "") != OFFSETS:
        raise BenchError(f"{path}: first line is not {OFFSETS}")
    try:
        rows = np.array([[float(word) for word in line.split(",")] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise BenchError(f"{path}: unparsed line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != 2 or len(rows) < 2:
        raise BenchError(f"{path}: needs two columns and two rows or more")
    if not np.array_equal(rows[:, 0], np.arange(len(rows))):
        raise BenchError(f"{path}: cycles do not run 0, 1, 2 ...")
    return rows[:, 1]


def agreement_pct(model, measured, step):
    """Largest difference of two phase-error responses, cycle by cycle, as a share of the step."""
    model, measured = np.asarray(model, dtype=float), np.asarray(measured, dtype=float)
    if model.ndim != 1 or model.shape != measured.shape or len(model) < 2:
        raise BenchError("the two responses need the same number of cycles, two or more")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise BenchError("a response holds a value that is not finite")
    if not step > 0:
        raise BenchError("the step must be positive")
    return float(100 * np.max(np.abs(model - measured)) / step)


def model_params(corner, fit_values, blocks, flags):
    """Parameter file of the model at this corner, from this bench's own fits."""
    vdd = corner.vdd
    band = fit_values["band"]
    vctl = MODEL_VCTL * vdd
    frequency = fit_values["f0"] + fit_values["kvco"] * (vctl - fit_values["v0"])
    if np.any(frequency <= 0):
        raise BenchError("the fitted oscillator reaches zero frequency inside the supply")
    c_side = np.array([fit.side_capacitance(f, L_COIL, C_CCP) for f in frequency])
    c_var = c_side - c_side.min()
    c_fixed = float(c_side.min()) - band * BANK_STEP
    if not c_fixed > 0:
        raise BenchError("the fitted tank leaves no fixed capacitance")
    params = {"f_ref": F_REF, "n_div": N_DIV, "l_coil": L_COIL, "c_ccp": C_CCP, "c_fixed": c_fixed}
    params.update({f"c_band_{code}": code * BANK_STEP for code in range(16)})
    params.update({f"vctl_{k}": float(v) for k, v in enumerate(vctl)})
    params.update({f"c_var_{k}": float(c) for k, c in enumerate(c_var)})
    params.update({f"amp_code_{code}": float(a) for code, a in enumerate(AMP_TABLE)})
    params.update({"amp_trip": 0.3, "i_up": blocks["i_up"], "i_dn": blocks["i_dn"], "t_reset": blocks["t_reset"],
                   "t_div": 0.0, "t_ref_buf": 0.0, "r_filter": blocks["r"], "c1": blocks["c1"], "c2": blocks["c2"],
                   "c_vctl": fit_values["cload"], "r_preset": 21.6e3, "vmid": vdd / 2,
                   "vlo": flags["low"], "vhi": flags["high"], "vdd": vdd})
    return params


def model_blocks(corner, vlock):
    """Pump currents, filter values and reset pulse measured by short runs at this corner."""
    log = simulate(corner, "model_blocks", model_blocks_deck(corner, vlock))
    values = {}
    for key in ("i_up_a", "i_dn_a", "t_reset_s"):
        found = re.search(rf"(?m)^{key}\s*=\s*(\S+)", log)
        if not found:
            raise BenchError(f"model_blocks: no {key} in the log")
        values[key] = float(found[1])
    data = read_table(corner.dir / "model_filter.txt")
    filter_fit = fit.fit_filter(data["frequency"], data["zr"] + 1j * data["zi"])
    if not (values["i_up_a"] > 0 and values["i_dn_a"] > 0 and values["t_reset_s"] > 0):
        raise BenchError("model_blocks: a pump current or the reset pulse is not positive")
    return {"i_up": values["i_up_a"], "i_dn": values["i_dn_a"], "t_reset": values["t_reset_s"],
            "r": filter_fit["r"], "c1": filter_fit["c1"], "c2": filter_fit["c2"], "filter_rms": filter_fit["rms"]}


def model_step(corner, params, band, vctl0, phase0, cycles):
    """The model's response to the settling run's phase step.

    phase0 is the settling run's first offset as its detector saw it, which
    the reference buffer's delay keeps about 0.1 ns short of PHASE_ERROR."""
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing; 'make model' builds it")
    path = corner.dir / "model_params.txt"
    loop_model.write_params(path, params, [f"kotep model parameters, {corner.name}, fitted by the loop bench",
                                           "oscillator as the settling run's, pump, filter and reset from short runs"])
    out = corner.dir / "model_offsets.csv"
    command = [str(MODEL), f"+params={path}", "+case=step", f"+band={band}", f"+vctl0={vctl0:.6f}",
               f"+phase0_s={phase0:.6g}", f"+cycles={cycles}", f"+out={out}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise BenchError("model step: no result after 10 minutes") from None
    (corner.dir / "model_step.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-2:]
        raise BenchError(f"model step failed: {' / '.join(tail)}")
    return read_offsets(out)


def band_move(frequency, target, share):
    """Codes to add so that the tank at vmid runs at target, from 1/f^2 linear in the code."""
    if not (frequency > 0 and target > 0 and share > 0):
        raise BenchError("band move needs a positive frequency, target and share")
    return int(round((1 - (target / frequency) ** 2) / share))


def band_share(first, f_first, second, f_second, target):
    """One code's share of the tank at target, from two bands measured at vmid."""
    if first == second or not (f_first > 0 and f_second > 0):
        raise BenchError("band share needs two bands with positive frequencies")
    share = target ** 2 * (f_second ** -2 - f_first ** -2) / (second - first)
    if not share > 0:
        raise BenchError(f"frequency does not fall with the band code ({first}: {f_first / 1e9:.4f} GHz, "
                         f"{second}: {f_second / 1e9:.4f} GHz)")
    return share


def predicted_edges(runs, vctl):
    """Feedback edges at vctl: the nearer open-loop run's, with its period moved towards the other run's.

    Each run's divider starts from the state of its own operating point, so the
    first edges of two runs can lie whole oscillator cycles apart, and only
    their periods are interpolated."""
    (near_v, near), (far_v, far) = sorted(runs, key=lambda run: abs(run[0] - vctl))
    near, far = np.asarray(near, dtype=float), np.asarray(far, dtype=float)
    if len(near) < 2 or len(far) < 2:
        raise BenchError("an open-loop run has fewer than two feedback edges")
    if near_v == far_v:
        raise BenchError("the two open-loop runs share one vctl")
    period, other = float(np.mean(np.diff(near))), float(np.mean(np.diff(far)))
    shift = (other - period) * (vctl - near_v) / (far_v - near_v)
    return near + shift * np.arange(len(near))


def sign_check(data, reference, offsets, baseline, cycles):
    """Cycles in which the pump's net output charge has the wrong sign for the phase error."""
    if "pump" not in data:
        raise BenchError("no pump output current in the run")
    starts = reference[:cycles + 1] - 0.2e-9
    charges = np.array([measure.charge(data["time"], data["pump"], start, stop)
                        for start, stop in zip(starts[:-1], starts[1:])])
    return measure.sign_errors(offsets[:cycles] - baseline, charges, dead=DEAD), charges


# The calibration logic is no part of the transistor deck, so its power is
# added as an allowance: the stock flow's report at its fast corner
# (ff_n40C_1v95 view, 1.63 mW; 1.12 mW at ss_100C_1v60), which lies above tt.
# A tt report of the synthesized netlist alone leaves out the clock tree and
# the wires, about a third of the flow's figure.
LOGIC_ALLOWANCE = 1.63e-3


def counts_and_power(corner, data, feedback, reference, cycles):
    """Oscillator cycles in each of the last feedback periods, PLL power with the logic's allowance, spine power."""
    if len(feedback) < cycles + 1 or len(reference) < cycles + 1:
        raise BenchError(f"fewer than {cycles} whole reference cycles to count")
    t = data["time"]
    tank = data["v(xpll.xp0)"] - data["v(xpll.xn0)"]
    oscillator = measure.crossings(t, tank, 0.0, "rise", start=feedback[-cycles - 1] - 1e-9)
    counts = measure.cycle_counts(oscillator, feedback[-cycles - 1:])
    window = (reference[-cycles - 1], reference[-1])
    pll = measure.average_power(t, data["i(vdd)"], corner.vdd, *window)
    spine = measure.average_power(t, data["i(vspine)"], corner.vdd, *window)
    return measure.count_errors(counts, N_DIV, cycles), pll + LOGIC_ALLOWANCE, spine


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def fit_oscillator(corner):
    """Open-loop runs around the lock point, refined by the secant rule, and the oscillator's load on vctl."""
    vmid = 0.85 * corner.vdd / 1.8
    target = N_DIV * F_REF

    # Band nearest the target at vmid, as the band search would leave it
    band, share, tried = PRESET_BAND[corner.process], BAND_SHARE, {}
    for attempt in range(BAND_TRIES):
        tried[band] = free_run(corner, band, f"band_{band}", vmid)
        if len(tried) > 1:
            (first, (f1, _)), (second, (f2, _)) = list(tried.items())[-2:]
            share = band_share(first, f1, second, f2, target)
        chosen = min(max(band + band_move(tried[band][0], target, share), 0), 15)
        if chosen == band or chosen in tried:
            break
        band = chosen
    band = min(tried, key=lambda code: abs(tried[code][0] - target))
    frequency, feedback = tried[band]

    runs = [(vmid, frequency, feedback)]
    step = VCTL_STEP if frequency < target else -VCTL_STEP
    for attempt in range(1, FIT_RUNS):
        if attempt == 1:
            vctl = vmid + step
        else:
            (v1, f1, _), (v2, f2, _) = sorted(runs, key=lambda run: abs(run[1] - target))[:2]
            if f1 == f2:
                raise BenchError("two open-loop runs gave the same frequency")
            vctl = v1 + (target - f1) * (v2 - v1) / (f2 - f1)
            if not 0.3 <= vctl <= 1.4:
                raise BenchError(f"preset band locks at vctl {vctl:.3f} V, outside the window")
            if min(abs(vctl - run[0]) for run in runs) < FIT_CLOSE:
                break
        frequency, feedback = free_run(corner, band, f"free_{attempt}", vctl)
        runs.append((vctl, frequency, feedback))

    (v1, f1, fb1), (v2, f2, fb2) = sorted(runs, key=lambda run: abs(run[1] - target))[:2]
    gain = (f2 - f1) / (v2 - v1)
    if gain <= 0:
        raise BenchError(f"oscillator gain {gain / 1e6:.1f} MHz/V is not positive")
    vlock = v1 + (target - f1) / gain
    if not 0.3 <= vlock <= 1.4:
        raise BenchError(f"preset band locks at vctl {vlock:.3f} V, outside the window")
    log = simulate(corner, "vctl_load", load_deck(corner, band, vlock))
    found = re.search(r"(?m)^cload\s*=\s*(\S+)", log)
    if not found or not float(found[1]) > 0:
        raise BenchError("no positive oscillator load on vctl")
    # The larger of the two loads is kept.
    swing = swing_load(corner.dir / "vctl_load.txt")
    fit = {"f0": f1, "kvco": gain, "v0": v1, "vlock": vlock, "cload": max(float(found[1]), swing),
           "cload_ac": float(found[1]), "cload_swing": swing, "runs": len(runs), "band": band,
           "band_runs": len(tried)}
    return fit, ((v1, fb1), (v2, fb2))


def settling_run(corner, fit):
    vstart = fit["vlock"] + VCTL_OFFSET
    first_ref = T_ENABLE + 2e-9
    start_rate = (fit["f0"] + fit["kvco"] * (vstart - fit["v0"])) / N_DIV
    phase0 = (-(first_ref + PHASE_ERROR) * start_rate) % 1.0
    stop = first_ref + (CYCLES + 0.5) * T_REF
    simulate(corner, "settling", settling_deck(corner, fit, vstart, reference_delay(first_ref), stop,
                                                first_ref - 2e-9, phase0))
    data = read_table(corner.dir / "settling.txt")
    reference = edges(data, "ref", corner.vdd, start=first_ref - 0.5e-9)
    feedback = edges(data, "fb", corner.vdd, start=first_ref - 4e-9)
    offsets = measure.edge_offsets(reference, feedback)
    if len(offsets) < CYCLES:
        raise BenchError(f"only {len(offsets)} reference edges in the settling run")
    final = {"vctl": float(data["v(vctl)"][-1]), "zero": float(data[f"v({FILTER_NET})"][-1])}
    return offsets, final


def transistor_check(corner, fit, runs, start, baseline, cycles, name="check", minutes=30):
    band = fit["band"]
    """Transistors alone from the given filter state, with the feedback late by baseline plus the phase error."""
    predicted = predicted_edges(runs, start["vctl"])
    target = predicted[predicted > T_ENABLE + 2e-9][0]
    first_ref = target - baseline - PHASE_ERROR
    delay = reference_delay(first_ref)
    # The detector pairs each feedback edge with the reference edge before it
    # only if a reference edge comes first after power-up.
    if not delay < predicted[0]:
        raise BenchError(f"first feedback edge at {predicted[0] * 1e9:.2f} ns comes before the reference")
    stop = first_ref + (cycles + 0.5) * T_REF
    simulate(corner, name, transistor_deck(corner, band, name, start["vctl"], start["zero"], delay, stop, first_ref - 2e-9),
             minutes)
    data = read_table(corner.dir / f"{name}.txt")
    reference = edges(data, "xpll.ref", corner.vdd, start=first_ref - 0.5e-9)
    feedback = edges(data, "xpll.fb", corner.vdd, start=first_ref - 4e-9)
    offsets = measure.edge_offsets(reference, feedback)
    if len(offsets) < cycles:
        raise BenchError(f"only {len(offsets)} reference edges in the transistor run")
    signs, charges = sign_check(data, reference, offsets, baseline, min(cycles, 10))
    np.savetxt(corner.dir / f"{name}_charges.csv", charges, header="pump_charge_per_cycle_c", comments="")
    count_errors, pll, spine = counts_and_power(corner, data, feedback, reference, min(cycles, LAST))
    return offsets, signs, count_errors, pll, spine, ANALYSIS_SECONDS[name], data["time"][-1]


def save_offsets(corner, name, offsets):
    np.savetxt(corner.dir / f"{name}_offsets.csv", np.c_[np.arange(len(offsets)), offsets], delimiter=",",
               header="cycle,feedback_minus_reference_s", comments="")


def trimmed_tail(corner):
    """Tail code that the amplitude trim leaves at this corner."""
    design = blocks.read_design(corner)
    kit = blocks.kit_cells(corner, design, corner.dir)
    return trim.tail_code(corner, design, kit)


def main(whole=False):
    corner = Corner.from_env()
    corner.dir.mkdir(parents=True, exist_ok=True)
    TAIL_CODE[corner.name] = trimmed_tail(corner)

    # The flags run needs no oscillator, so it runs beside the open-loop runs
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        flagged = pool.submit(flags_run, corner)
        fit, runs = fit_oscillator(corner)
        flags = flagged.result()

    if whole:
        start = {"vctl": fit["vlock"] + VCTL_OFFSET, "zero": fit["vlock"] + VCTL_OFFSET}
        offsets, signs, count_errors, pll, spine, cpu, span = transistor_check(corner, fit, runs, start, 0.0, CYCLES, "whole", 180)
        save_offsets(corner, "whole", offsets)
        print("All figures below come from one run of the whole transistor deck.")
        figure("wander_ps", measure.wander(offsets, LAST) * 1e12)
        figure("whole_cpu_min", cpu / 60)
        figure("whole_sim_ns", span * 1e9)
    else:
        settled, final = settling_run(corner, fit)
        save_offsets(corner, "settling", settled)
        baseline = float(np.mean(settled[-LAST:]))
        offsets, signs, count_errors, pll, spine, cpu, span = transistor_check(corner, fit, runs, final, baseline, CHECK)
        save_offsets(corner, "check", offsets)
        print("wander_ps comes from the settling run (transistor detector, pump, filter and bias;")
        print("oscillator and dividers behavioural, fitted at this corner). count_errors, sign_errors,")
        print("pll_mw and spine_mw come from ten reference cycles on transistors alone, started in lock.")
        figure("wander_ps", measure.wander(settled, LAST) * 1e12)
        figure("settled_offset_ps", baseline * 1e12)
        figure("settling_cycles", len(settled))
        figure("check_cpu_min", cpu / 60)

    figure("count_errors", count_errors)
    figure("sign_errors", signs)
    print("pll_mw includes logic_allowance_mw, the stock flow's power report at its fast corner.")
    figure("pll_mw", pll * 1e3)
    figure("logic_allowance_mw", LOGIC_ALLOWANCE * 1e3)
    figure("spine_mw", spine * 1e3)
    figure("kvco_mhz_v", fit["kvco"] / 1e6)
    figure("f_vmid_ghz", fit["f0"] / 1e9)
    figure("v_fit_v", fit["v0"])
    figure("vctl_lock_v", fit["vlock"])
    figure("vctl_load_ff", fit["cload"] * 1e15)
    figure("vctl_load_ac_ff", fit["cload_ac"] * 1e15)
    figure("vctl_load_swing_ff", fit["cload_swing"] * 1e15)
    figure("fit_runs", fit["runs"])
    figure("band", fit["band"])
    figure("band_runs", fit["band_runs"])
    figure("tail_code", TAIL_CODE[corner.name])
    figure("vctl_lo_v", flags["low"])
    figure("vctl_hi_v", flags["high"])
    figure("vctl_lo_offset_mv", (flags["low"] - flags["ladder_low"]) * 1e3)
    figure("vctl_hi_offset_mv", (flags["high"] - flags["ladder_high"]) * 1e3)
    figure("vint_follow_mv", flags["follow_mv"])

    if not whole:
        blocks = model_blocks(corner, fit["vlock"])
        params = model_params(corner, fit, blocks, flags)
        modelled = model_step(corner, params, fit["band"], fit["vlock"] + VCTL_OFFSET, settled[0], len(settled))
        print("agreement_pct compares the model, fitted in this command, with the settling run.")
        figure("model_i_up_ua", blocks["i_up"] * 1e6)
        figure("model_i_dn_ua", blocks["i_dn"] * 1e6)
        figure("model_t_reset_ps", blocks["t_reset"] * 1e12)
        figure("model_c1_pf", blocks["c1"] * 1e12)
        figure("model_filter_rms_pct", blocks["filter_rms"] * 100)
        figure("agreement_pct", agreement_pct(modelled, settled, PHASE_ERROR))
        figure("model_cpu_min", ANALYSIS_SECONDS["model_blocks"] / 60)


if __name__ == "__main__":
    try:
        main("--whole" in sys.argv[1:])
        time_figures()
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
