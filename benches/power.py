#!/usr/bin/env python3
"""kultank power at typical with the test path on: the analog circuit, then the counter as transistors."""

import json
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import command  # noqa: E402
from command import SimulationError, environment  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.freq import crossings, frequency  # noqa: E402
from measure.wave import column, read_wrdata, strictly_increasing  # noqa: E402

DIVIDE = 8
REF_PERIOD = 10e-9

# Analog run: settle, then average over whole clk_div periods
ANALOG_STOP = 32e-9
ANALOG_FROM = 18e-9

# Counter run: reset, START and clear take the first 62 ns with clk_div
# still, so the steps stay long. clk_div starts just before the gate opens,
# and the average is taken over one REF_CLK period with the gate open.
COUNTER_STOP = 74e-9
DIV_START = 57e-9
COUNTER_FROM = 63e-9
COUNTER_TO = 73e-9


def average(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 10:
        raise MeasureError(f"fewer than ten samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


# Run 1: analog circuit

ANALOG_DECK = """kultank power: analog circuit at {corner}, test path on
.include {header}
.include {netlist}
.include {root}/cells/vco.spice
.include {root}/cells/kultank.spice

* supplies, 1 ns ramp
vvdd vdd_source 0 pwl(0 0 0.1n 0 1.1n {{vdd}})
rvdd vdd_source vdd 0.2
vvddd vddd_source 0 pwl(0 0 0.1n 0 1.1n {{vddd}})
rvddd vddd_source vddd 0.2

* bias current out of the pin
ibias ibias 0 pwl(0 0 0.1n 0 1.1n 20u)
rbias ibias 0 1meg

* BANK = 32, TRIM = 8, VTUNE = 0.6 V, TEST_EN high
vhigh high_source 0 pwl(0 0 0.1n 0 1.1n {{vdd}})
vtune tune_source 0 0.6
rtune tune_source vtune 1k
rbank0 0 bank0 1k
rbank1 0 bank1 1k
rbank2 0 bank2 1k
rbank3 0 bank3 1k
rbank4 0 bank4 1k
rbank5 high_source bank5 1k
rband 0 band 1k
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 high_source trim3 1k
rtest high_source test_en 1k

xdut aggp 0 vtune bank0 bank1 bank2 bank3 bank4 bank5 band trim0 trim1 trim2 trim3
+ ibias test_en lo_p lo_n clk_div vdd vddd 0 kultank
ragg aggp 0 50

* the core's own noise starts it, as in the start-up bench
inoise xdut.tankn xdut.tankp trrandom(2 20p 0 1.52u)

xmix_p lo_p 0 cap_cmim w=7.3u l=7.3u
xmix_n lo_n 0 cap_cmim w=7.3u l=7.3u
xclock_load clk_div 0 cparasitic c=4f

* Kick every latch once VBN is up: the latch loads are equal, so a noiseless run would stay balanced
ikick_a1 xdut.xvco.xdivider.a1n xdut.xvco.xdivider.a1p pwl(0 0 15n 0 15.05n 20u 15.1n 0)
ikick_a2 xdut.xvco.xdivider.a2n xdut.xvco.xdivider.a2p pwl(0 0 15n 0 15.05n 20u 15.1n 0)
ikick_b1 xdut.xvco.xdivider.b1n xdut.xvco.xdivider.b1p pwl(0 0 15n 0 15.05n 20u 15.1n 0)
ikick_b2 xdut.xvco.xdivider.b2n xdut.xvco.xdivider.b2p pwl(0 0 15n 0 15.05n 20u 15.1n 0)
ikick_d1 xdut.xvco.xdivider.d1n xdut.xvco.xdivider.d1p pwl(0 0 15n 0 15.05n 20u 15.1n 0)
ikick_d2 xdut.xvco.div_n xdut.xvco.div_p pwl(0 0 15n 0 15.05n 20u 15.1n 0)

.save v(lo_p) v(lo_n) v(vdd_source) v(vddd_source) i(vvdd) i(vvddd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 3p {stop}
let lo = v(lo_p) - v(lo_n)
let p_vdd = -v(vdd_source) * i(vvdd)
let p_vddd = -v(vddd_source) * i(vvddd)
wrdata analog.data lo p_vdd p_vddd
.endc
.end
"""


def analog(corner, header, netlist, root):
    deck = ANALOG_DECK.format(corner=corner, header=header, netlist=netlist, root=root, stop=ANALOG_STOP)
    command.finish(command.start("analog.sp", deck), "power")
    columns = strictly_increasing(read_wrdata("analog.data"))
    time = column(columns, "time")
    lo = column(columns, "lo")

    # Average over whole clk_div periods, so the divider's own ripple cancels
    edges = crossings(time, lo, 0.0, "rise")
    edges = edges[(edges >= ANALOG_FROM) & (edges <= ANALOG_STOP)]
    periods = (len(edges) - 1) // DIVIDE * DIVIDE
    if periods < DIVIDE:
        raise MeasureError("fewer than eight carrier periods to average over")
    start, stop = edges[0], edges[periods]
    carrier = frequency(time, lo, start, stop)
    supply = average(time, column(columns, "p_vdd"), start, stop)
    digital = average(time, column(columns, "p_vddd"), start, stop)
    return carrier, supply, digital


# Run 2: synthesised counter as transistors

def synthesise(root):
    script = os.path.join(root, "benches", "power_synth.tcl")
    env = dict(os.environ, ROOT=root)
    with open("synth.log", "w") as handle:
        result = subprocess.run(["yosys", "-q", "-c", script], stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise SimulationError("synthesis failed, see synth.log")
    with open("counter.json") as handle:
        return json.load(handle)["modules"]["freq_counter"]


def cell_ports(spice):
    ports = {}
    devices = {}
    current = None
    with open(spice) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                current = fields[1]
                ports[current] = fields[2:]
                devices[current] = 0
            elif fields[0].lower() == ".ends":
                current = None
            elif current and fields[0][0] in "Xx" and any(f.startswith("sg13_lv_") for f in fields):
                devices[current] += 1
    return ports, devices


def spice_name(name, index, width):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))
    return f"{name}_{index}" if width > 1 else name


def counter_netlist(module, ports, devices):
    """The synthesised counter as a subcircuit, with a wire load on each net."""
    names = {}
    pins = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for position, bit in reversed(list(enumerate(bits))):
            names[bit] = spice_name(port, position, len(bits))
            pins.append(names[bit])
    for net, info in module["netnames"].items():
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for position, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = spice_name(net, position, len(bits))

    def node(bit):
        if bit == "0":
            return "VSS"
        if bit == "1":
            return "VDDD"
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    lines = [f".subckt freq_counter_cells {' '.join(pins)} VDDD VSS"]
    fanout = {}
    transistors = 0
    for number, (name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind not in ports:
            raise SimulationError(f"cell {kind} of the synthesised counter has no SPICE subcircuit")
        nodes = []
        for pin in ports[kind]:
            if pin == "VDD":
                nodes.append("VDDD")
            elif pin == "VSS":
                nodes.append("VSS")
            elif pin in cell["connections"]:
                bit = cell["connections"][pin][0]
                nodes.append(node(bit))
                if cell["port_directions"].get(pin) == "input":
                    fanout[node(bit)] = fanout.get(node(bit), 0) + 1
            else:
                nodes.append(f"open_{number}_{pin}")
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
        transistors += devices[kind]

    # Pre-layout wire load: 1 fF a net and 0.5 fF a sink
    lines.append("")
    for number, (net, sinks) in enumerate(sorted(fanout.items())):
        if net in ("VDDD", "VSS"):
            continue
        lines.append(f"xw{number} {net} VSS cparasitic c={1 + 0.5 * sinks:g}f")
    lines.append(".ends freq_counter_cells")
    return "\n".join(lines) + "\n", pins, transistors, len(module["cells"])


COUNTER_DECK = """kultank power: synthesised counter at {corner}, clk_div at {f_div_mhz:.2f} MHz
.include {header}
.include {stdcell}
.include counter.spice

* supply, 1 ns ramp
vvddd vddd_source 0 pwl(0 0 0.1n 0 1.1n {{vddd}})
rvddd vddd_source vddd 0.2

* Each clock enters through one kit buffer, which stands for its clock tree.
vref ref_source 0 pulse(0 {{vddd}} 2n 50p 50p 4.95n 10n)
rref ref_source ref_in 1k
xref_tree ref_clk ref_in vddd 0 sg13g2_buf_8
vdiv div_source 0 pulse(0 {{vddd}} {div_start} 30p 30p {div_high} {div_period})
rdiv div_source div_in 1k
xdiv_tree clk_div div_in vddd 0 sg13g2_buf_8

* reset released at 1.5 ns, START at 13 ns
vrst rst_source 0 pwl(0 0 1.5n 0 1.55n {{vddd}})
rrst rst_source rst_n 1k
vstart start_source 0 pwl(0 0 13n 0 13.05n {{vddd}})
rstart start_source start 1k

* WINDOW = 10, COUNT_MIN = 644, COUNT_MAX = 668
{statics}

xcounter {pins} vddd 0 freq_counter_cells

* result pins, 5 fF each
{loads}

.save v(vddd_source) i(vvddd) v(xcounter.prescale_1) v(xcounter.gate)

* Run the standard cells at reltol 1e-3. Against 1e-4 the average moved by
* 0.5% and the run took half the time.
.options reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 500p {stop}
let p_vddd = -v(vddd_source) * i(vvddd)
wrdata counter.data p_vddd v(xcounter.prescale_1) v(xcounter.gate)
.endc
.end
"""

STATIC_VALUES = {"WINDOW": 10, "COUNT_MIN": 644, "COUNT_MAX": 668}


def counter(corner, header, root, carrier):
    pdk = environment("PDK_ROOT")
    stdcell = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    ports, devices = cell_ports(stdcell)
    text, pins, transistors, cells = counter_netlist(synthesise(root), ports, devices)
    with open("counter.spice", "w") as handle:
        handle.write(text)

    # Pins: clocks and controls by name, static buses through 1 kohm to a rail
    connect = {"REF_CLK": "ref_clk", "clk_div": "clk_div", "RST_N": "rst_n", "START": "start"}
    statics = []
    loads = []
    nodes = []
    for pin in pins:
        match = re.fullmatch(r"(\w+?)_(\d+)", pin)
        base, index = (match.group(1), int(match.group(2))) if match else (pin, 0)
        if pin in connect:
            nodes.append(connect[pin])
        elif base in STATIC_VALUES:
            rail = "vddd" if STATIC_VALUES[base] >> index & 1 else "0"
            statics.append(f"r{pin.lower()} {rail} {pin.lower()} 1k")
            nodes.append(pin.lower())
        else:
            loads.append(f"xload_{pin.lower()} {pin.lower()} 0 cparasitic c=5f")
            nodes.append(pin.lower())

    f_div = carrier / DIVIDE
    period = 1.0 / f_div
    deck = COUNTER_DECK.format(
        corner=corner, header=header, stdcell=stdcell, f_div_mhz=f_div / 1e6,
        div_start=f"{DIV_START:.4g}", div_high=f"{period / 2 - 30e-12:.6g}", div_period=f"{period:.6g}",
        statics="\n".join(statics), loads="\n".join(loads), pins=" ".join(nodes), stop=f"{COUNTER_STOP:.4g}")
    command.finish(command.start("counter.sp", deck), "power")

    columns = strictly_increasing(read_wrdata("counter.data"))
    time = column(columns, "time")
    gate = column(columns, "v(xcounter.gate)")
    prescale = column(columns, "v(xcounter.prescale_1)")

    # The window must lie inside the open gate, and the prescaler must count in it.
    level = 0.5 * float(environment("SIGNOFF_VDDD"))
    opened = crossings(time, gate, level, "rise")
    if len(opened) == 0 or opened[0] > COUNTER_FROM:
        raise MeasureError("the gate did not open before the averaging window")
    steps = crossings(time, prescale, level, "both")
    steps = steps[(steps >= COUNTER_FROM) & (steps <= COUNTER_TO)]
    expected = 2 * (COUNTER_TO - COUNTER_FROM) * f_div / 4
    if abs(len(steps) - expected) > 1.5:
        raise MeasureError(f"prescaler MSB stepped {len(steps)} times in the window, expected {expected:.1f}")
    power = average(time, column(columns, "p_vddd"), COUNTER_FROM, COUNTER_TO)
    return power, cells, transistors


def main():
    root = os.getcwd()
    corner = environment("SIGNOFF_CORNER")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    os.chdir(environment("SIGNOFF_DIR"))

    carrier, supply, digital = analog(corner, header, netlist, root)
    counter_power, cells, transistors = counter(corner, header, root, carrier)

    analog_mw = (supply + digital) * 1e3
    counter_mw = counter_power * 1e3
    print(f"power: carrier {carrier / 1e9:.4f} GHz, VDD {supply * 1e3:.3f} mW, VDDD {digital * 1e3:.3f} mW "
          f"(converter), counter {cells} cells, {transistors} MOS")
    print(f"analog_mw = {analog_mw:.3f}")
    print(f"counter_mw = {counter_mw:.3f}")
    print(f"total_mw = {analog_mw + counter_mw:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError, OSError) as error:
        print(f"power: failure: {error}")
        sys.exit(1)
