"""Block simulations of the power model: the pump's charge per event, and what each clock and each block draws."""
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
from blocks import BlockError  # noqa: E402
from measure import MeasureError, event_launches, mean, read_table  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CLOCK_PERIOD = 100e-9
FIRST_EVENT = 102e-9
SETTLE_EVENTS = 4
MEASURED_EVENTS = 4
IDLE_CLOCKS = 3
EDGE = 0.5e-9

# the output levels of the two pump runs: regulation, and a lower one for the output resistance
LEVELS = (6.0, 5.6)

# drawn reservoirs: vmid's 90 um and the rail's 163 um MIM squares
MID_RESERVOIR = 12.2e-12
RAIL_RESERVOIR = 40e-12

# vref, and vfb at its regulated level
REFERENCE = 1.2

# the testbench's bias source, drawn from vdd
BIAS_CURRENT = 1e-6

CLOCKED = 4
STOPPED_AFTER = 6
STATIC_CLOCKS = 3

PUMP_COLUMNS = ["out", "rail", "gen", "shift", "mid", "pump", "plate_a", "plate_b"]
CLOCK_COLUMNS = ["out", "cmp", "shift", "clock"]

PUMP_DECK = """pump, phase generator, toggle shifters and rail, the output held at {level} V
{header}
.include {netlist}
.include {root}/spice/pump.spice

* tighter than the configuration's reltol=3e-4, with which an event stops with a time step too small at nbias
.options reltol=1e-4

* metered supplies
vrail_supply vdd_rail 0 {{vdd}}
vgen_supply vdd_gen 0 {{vdd}}
vshift_supply vdd_shift 0 {{vdd}}
vbias_supply vdd_bias 0 {{vdd}}
vcore vdd_core 0 {{vdd_core}}

* bias, reference and feedback as in regulation; vfb through the divider's own source resistance
ibias_src vdd_bias nbias dc 1u
xbias nbias 0 bias
vref_src vref_s 0 1.2
rref vref_s vref 10k
vfb_src vfb_s 0 {feedback}
rfb vfb_s vfb 800k
xrail vref vfb nbias vpump vpump vdd_rail 0 rail

* one event a clock from toggle0, then idle clocks
vtoggle0 toggle0_s 0 pwl({toggle})
vtoggle1 toggle1_s 0 0
ven en_s 0 {{vdd}}
rtoggle0 toggle0_s toggle0 200
rtoggle1 toggle1_s toggle1 200
ren en_s en_hv 200
xls_toggle0 toggle0 toggle0_hv toggle0_hv_b vdd_core vdd_shift 0 level_up
xls_toggle1 toggle1 toggle1_hv toggle1_hv_b vdd_core vdd_shift 0 level_up
xgen toggle0_hv toggle1_hv en_hv nbias p1 p2 p3 p4 p5 p6 vdd_gen 0 phase_gen
xpump p1 p2 p3 p4 p5 p6 vpump vmid vout 0 pump

* the output source takes every coulomb that the pump delivers
vout_src vout 0 {level}

{state}

.control
set num_threads=1
save vout_src#branch vrail_supply#branch vgen_supply#branch vshift_supply#branch vmid vpump xpump.bp_a xpump.bp_b
tran 1n {stop} 0 2n
let out = i(vout_src)
let rail = -i(vrail_supply)
let gen = -i(vgen_supply)
let shift = -i(vshift_supply)
let mid = v(vmid)
let pump = v(vpump)
let plate_a = v(xpump.bp_a)
let plate_b = v(xpump.bp_b)
set wr_singlescale
set wr_vecnames
wrdata {table} out rail gen shift mid pump plate_a plate_b
echo "pump_run_done = 1"
.endc
.end
"""

CLOCK_DECK = """clock shifter, comparator and divider with the output held at {level} V
{header}
.include {netlist}

* metered supplies
vcmp_supply vdd_cmp 0 {{vdd}}
vshift_supply vdd_shift 0 {{vdd}}
vbias_supply vdd_bias 0 {{vdd}}
vcore vdd_core 0 {{vdd_core}}
ibias_src vdd_bias nbias dc 1u
xbias nbias 0 bias
vref_src vref_s 0 1.2
rref vref_s vref 10k

* the clock runs, then stops high
vclock clock_s 0 pwl({clock})
rclock clock_s clk 200
xls_clk clk clk_hv clk_hv_b vdd_core vdd_shift 0 level_up

* enable and mid trim code 8, static
ven en_s 0 {{vdd_core}}
ren en_s en_sync 200
xls_en en_sync en_hv en_hv_b vdd_core vdd_shift 0 level_up
vtrim_high trim_high 0 {{vdd_core}}
rtrim0 0 trim0 200
rtrim1 0 trim1 200
rtrim2 0 trim2 200
rtrim3 trim_high trim3 200
xls_trim0 trim0 tap0 tapb0 vdd_core vdd_shift 0 level_static
xls_trim1 trim1 tap1 tapb1 vdd_core vdd_shift 0 level_static
xls_trim2 trim2 tap2 tapb2 vdd_core vdd_shift 0 level_static
xls_trim3 trim3 tap3 tapb3 vdd_core vdd_shift 0 level_static

* divider and comparator, the decision into its down shifter
vout_src vout 0 {level}
xdiv vout vfb tap0 tap1 tap2 tap3 tapb0 tapb1 tapb2 tapb3 vdd_cmp 0 divider
xcmp vfb vref clk_hv nbias cmp vdd_cmp 0 comparator
xls_cmp cmp cmp_core vdd_core 0 level_down

.control
set num_threads=1
save vout_src#branch vcmp_supply#branch vshift_supply#branch clk_hv
tran 0.5n {stop} 0 1n
let out = -i(vout_src)
let cmp = -i(vcmp_supply)
let shift = -i(vshift_supply)
let clock = v(clk_hv)
set wr_singlescale
set wr_vecnames
wrdata {table} out cmp shift clock
echo "clock_run_done = 1"
.endc
.end
"""


def parameter(header_text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", header_text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BlockError(f"the header sets no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise BlockError(f"the header's {name} is not a number: {match.group(1)}") from None


def settled_state(header_text):
    """The settled state that the regulation bench takes at this corner, chosen as its deck does, by vdd_core."""
    core = parameter(header_text, "vdd_core")
    corner = "slow_cold" if core < 1.14 else "fast_hot" if core > 1.26 else "tt"
    return ROOT / "benches" / "state" / f"{corner}.spice"


def state_conditions(text):
    """The pump's and the rail's initial conditions of a whole-circuit state, named as in the pump deck.

    The output is held by the deck's source, so its own condition is dropped.
    """
    pattern = re.compile(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)", re.IGNORECASE)
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = pattern.fullmatch(line)
        if not match:
            raise BlockError(f"unparsed state line: {line}")
        node = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise BlockError(f"unparsed state line: {line}") from None
        if node == "vout":
            continue
        if not node.startswith("xdut."):
            raise BlockError(f"state node {node} is outside the circuit")
        node = node[len("xdut."):]
        if node in ("vmid", "vpump") or node.startswith(("xpump.", "xrail.")):
            lines.append(f".ic v({node})={value:.4f}")
    for needed in ("vmid", "vpump"):
        if not any(line.startswith(f".ic v({needed})=") for line in lines):
            raise BlockError(f"the state holds no {needed}")
    return "\n".join(lines)


def event_times():
    return FIRST_EVENT + CLOCK_PERIOD * np.arange(SETTLE_EVENTS + MEASURED_EVENTS)


def toggle_source(times, high):
    points = ["0 0"]
    level = 0.0
    for time in times:
        points.append(f"{time * 1e9:.3f}n {level:g}")
        level = high if level == 0 else 0.0
        points.append(f"{(time + EDGE) * 1e9:.3f}n {level:g}")
    return " ".join(points)


def pump_windows():
    """The window of the measured events and the idle window after them, both of whole clocks."""
    times = event_times()
    begin = times[SETTLE_EVENTS] - 10e-9
    end = begin + MEASURED_EVENTS * CLOCK_PERIOD
    idle_begin = end + CLOCK_PERIOD
    idle_end = idle_begin + IDLE_CLOCKS * CLOCK_PERIOD
    return begin, end, idle_begin, idle_end


def pump_deck(header_text, netlist_path, level, state_text, feedback, core):
    *_, stop = pump_windows()
    return PUMP_DECK.format(level=f"{level:g}", header=header_text.rstrip(), netlist=netlist_path, root=ROOT,
                            feedback=f"{feedback:g}", toggle=toggle_source(event_times(), core),
                            state=state_conditions(state_text), stop=f"{(stop + 10e-9) * 1e9:.0f}n",
                            table="pump.dat")


def clock_source(core):
    """Clock from high, falling at 50 ns + k 100 ns as in regulation, held high after its last rise."""
    points = [f"0 {core:g}"]
    for number in range(STOPPED_AFTER):
        fall = 50e-9 + number * CLOCK_PERIOD
        rise = fall + CLOCK_PERIOD / 2
        points += [f"{fall * 1e9:g}n {core:g}", f"{(fall + EDGE) * 1e9:g}n 0",
                   f"{rise * 1e9:g}n 0", f"{(rise + EDGE) * 1e9:g}n {core:g}"]
    return " ".join(points)


def clock_windows():
    """Whole clocks that end on the last rise, and the stopped time after it."""
    last_rise = 50e-9 + (STOPPED_AFTER - 1) * CLOCK_PERIOD + CLOCK_PERIOD / 2
    end = last_rise - CLOCK_PERIOD / 2 + 40e-9
    begin = end - CLOCKED * CLOCK_PERIOD
    static_begin = last_rise + 60e-9
    static_end = static_begin + STATIC_CLOCKS * CLOCK_PERIOD
    return begin, end, static_begin, static_end


def clock_deck(header_text, netlist_path, level, core):
    *_, stop = clock_windows()
    return CLOCK_DECK.format(level=f"{level:g}", header=header_text.rstrip(), netlist=netlist_path,
                             clock=clock_source(core), stop=f"{(stop + 10e-9) * 1e9:.0f}n", table="clock.dat")


def charge(time, current, begin, end):
    return mean(time, current, begin, end) * (end - begin)


def pump_charges(table, windows, events=MEASURED_EVENTS, mid_reservoir=MID_RESERVOIR, rail_reservoir=RAIL_RESERVOIR):
    """Charge per event beyond the idle flow: delivered into vout, and drawn by the rail, the phase
    generator and the toggle shifters.

    The rail's charge is taken back to steady state: charge that the rail's capacitor gave up over the
    window is added, and charge that stage 1 left in vmid's reservoir cost two coulombs each at the rail.
    """
    begin, end, idle_begin, idle_end = windows
    time = table["time"]
    if time[0] > begin or time[-1] < idle_end:
        raise MeasureError(f"the table covers {time[0]:g} to {time[-1]:g} s, not {begin:g} to {idle_end:g} s")
    launches = event_launches(time, table["plate_a"], table["plate_b"], 1.0)
    inside = int(np.count_nonzero((launches >= begin) & (launches < end)))
    if inside != events:
        raise MeasureError(f"{inside} events between {begin:g} and {end:g} s, expected {events}")
    if np.any((launches >= end) & (launches <= idle_end)):
        raise MeasureError("an event was launched in the idle window")

    span = end - begin
    result = {}
    for name in ("out", "rail", "gen", "shift"):
        idle = mean(time, table[name], idle_begin, idle_end)
        result[f"q_{name}"] = (charge(time, table[name], begin, end) - idle * span) / events
        result[f"i_{name}_idle"] = idle
    mid_change = np.interp(end, time, table["mid"]) - np.interp(begin, time, table["mid"])
    pump_change = np.interp(end, time, table["pump"]) - np.interp(begin, time, table["pump"])
    result["q_rail"] -= (rail_reservoir * pump_change + 2 * mid_reservoir * mid_change) / events
    result["mid_change"] = mid_change / events
    result["pump_change"] = pump_change / events
    result["v_pump"] = mean(time, table["pump"], idle_begin, idle_end)
    if result["q_out"] <= 0:
        raise MeasureError("the pump delivered no charge to the output")
    if result["q_rail"] <= 0:
        raise MeasureError("the rail drew no charge for the events")
    return result


def clock_charges(table, windows, clocks=CLOCKED):
    """Charge per clock beyond the static flow, of the comparator and of the shifters, and the
    divider's current from the output."""
    begin, end, static_begin, static_end = windows
    time = table["time"]
    if time[0] > begin or time[-1] < static_end:
        raise MeasureError(f"the table covers {time[0]:g} to {time[-1]:g} s, not {begin:g} to {static_end:g} s")
    swing = table["clock"].max() - table["clock"].min()
    if swing <= 0:
        raise MeasureError("the clock never moved")
    level = table["clock"].min() + swing / 2
    below = table["clock"] < level
    falls = np.count_nonzero(~below[:-1] & below[1:] & (time[1:] >= begin) & (time[1:] < end))
    if falls != clocks:
        raise MeasureError(f"{falls} clock edges between {begin:g} and {end:g} s, expected {clocks}")
    if np.any(below[(time >= static_begin) & (time <= static_end)]):
        raise MeasureError("the clock moved in the static window")

    span = end - begin
    result = {}
    for name in ("cmp", "shift"):
        static = mean(time, table[name], static_begin, static_end)
        result[f"q_{name}_clock"] = (charge(time, table[name], begin, end) - static * span) / clocks
        result[f"i_{name}_static"] = static
    result["i_div"] = mean(time, table["out"], begin, end)
    if result["i_div"] <= 0:
        raise MeasureError("the divider draws no current from the output")
    if result["q_shift_clock"] <= 0:
        raise MeasureError("the clock's shifter draws no charge")
    return result


def run_pump(header_text, netlist_path, folder, level, state_text, name):
    folder = pathlib.Path(folder) / name
    core = parameter(header_text, "vdd_core")
    blocks.run(pump_deck(header_text, netlist_path, level, state_text, REFERENCE, core), folder, "pump",
               needed=["pump_run_done"])
    try:
        return pump_charges(read_table(folder / "pump.dat", PUMP_COLUMNS), pump_windows())
    except MeasureError as error:
        raise BlockError(f"{folder}: {error}") from None


def run_clock(header_text, netlist_path, folder, level=LEVELS[0]):
    folder = pathlib.Path(folder) / "clock"
    core = parameter(header_text, "vdd_core")
    blocks.run(clock_deck(header_text, netlist_path, level, core), folder, "clock", needed=["clock_run_done"])
    try:
        return clock_charges(read_table(folder / "clock.dat", CLOCK_COLUMNS), clock_windows())
    except MeasureError as error:
        raise BlockError(f"{folder}: {error}") from None


def event_charge(header_text, netlist_path, folder, vout=LEVELS[0], state_path=None):
    """Charge that one event delivers to vout held at `vout`, in coulombs."""
    state_text = pathlib.Path(state_path or settled_state(header_text)).read_text()
    return run_pump(header_text, netlist_path, folder, vout, state_text, f"pump_{vout:g}")["q_out"]


def power_parameters(header_text, netlist_path, folder, state_path=None):
    """Every parameter of the power model at the header's corner, in SI units."""
    state_text = pathlib.Path(state_path or settled_state(header_text)).read_text()
    high, low = LEVELS
    regulated = run_pump(header_text, netlist_path, folder, high, state_text, f"pump_{high:g}")
    lower = run_pump(header_text, netlist_path, folder, low, state_text, f"pump_{low:g}")
    clocked = run_clock(header_text, netlist_path, folder, high)
    return {
        "v_dd": parameter(header_text, "vdd"),
        "f_clock": 1 / CLOCK_PERIOD,
        "v_reg": high,
        "v_low": low,
        "q_event": regulated["q_out"],
        "q_event_low": lower["q_out"],
        "q_rail_event": regulated["q_rail"],
        "q_gen_event": regulated["q_gen"],
        "q_toggle_event": regulated["q_shift"],
        "i_rail_static": regulated["i_rail_idle"],
        "i_gen_static": regulated["i_gen_idle"],
        "i_toggle_static": regulated["i_shift_idle"],
        "i_leak": -regulated["i_out_idle"],
        "v_pump": regulated["v_pump"],
        "mid_change": regulated["mid_change"],
        "q_cmp_clock": clocked["q_cmp_clock"],
        "q_shift_clock": clocked["q_shift_clock"],
        "i_cmp_static": clocked["i_cmp_static"],
        "i_shift_static": clocked["i_shift_static"],
        "i_div": clocked["i_div"],
        "i_bias": BIAS_CURRENT,
    }
