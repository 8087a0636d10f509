"""Block runs that set the phase-domain model's parameters, and the model's own runs."""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from command import SimulationError, environment, finish, start  # noqa: E402,F401
from coverage_post import BANDS, DRIFT_LIMIT, GROWTH_LIMIT, LEAD  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.beat import beat, two_tone  # noqa: E402
from measure.coverage import gap_overlap  # noqa: E402
from measure.envelope import envelope, growth  # noqa: E402
from measure.freq import crossings, drift, frequency  # noqa: E402
from measure.tank import bit_steps, capacitance, varactor_fit  # noqa: E402
from measure.wave import column, read_wrdata  # noqa: E402

CODE = 32
BITS = 6
V_MID = 0.6
AC_CODES = (0, 1, 2, 4, 8, 16, 32)
VTUNE_ENDS = (0.2, 1.0)

# Bands by number: BAND level, stretch the codes must cover, and suffix of
# the printed figures
BAND_LEVEL = {1: 0, 2: 1}
EDGES = {band: BANDS[level] for band, level in BAND_LEVEL.items()}
SUFFIX = {1: "", 2: "_band2"}

# Tune run: the coverage bench's lead at 0.6 V, then 0.2 V and 1.0 V
TUNE_STEP = 3.5e-9
TUNE_SETTLE = 1.2e-9
TUNE_LEAD_READ = 4e-9
GUARD = 0.05e-9

# Loop VCO runs, at the pulling bench's level and integration
AGG_AMP = 0.1
OFFSET = 20e6
FREE_STOP = 40e-9
FREE_FROM = 25e-9
TONE_STOP = 200e-9
TONE_FROM = 25e-9

# Model runs. The model is cheap, so its steps are short enough that the
# trapezoidal rule's phase error (about 0.008% at 1 ps) stays far below
# the figures read from it.
MODEL_STEP = 1e-12
MODEL_FREE_STOP = 4.2e-9
MODEL_FREE_FROM = 0.2e-9
MODEL_TONE_STOP = 420e-9
MODEL_TONE_FROM = 20e-9


def logged(text, name, source):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{source}: expected one line '{name} = number', found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{source}: {name} = {found[0]} is not a number") from None


# Block decks

TANK_SURROUNDINGS = """* supplies and bias
vsupply supply_source 0 {supply}
rsupply supply_source vdd 0.2
vsense vdd vdd_core 0
ibias ibias 0 {bias}
rbias ibias 0 1meg

* TRIM 8
vhigh high_source 0 {supply}
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 high_source trim3 1k
rtune tune_source vtune 1k

{band}

* core, bias and the product's clover
xcore tankp tankn vtune bank0 bank1 bank2 bank3 bank4 bank5 band trim0 trim1 trim2 trim3
+ vbp vgp vdd_core 0 vco_core
xbias ibias vbp vbn vgp vdd 0 bias
xcoil tankp tankn aggp 0 clover
ragg aggp 0 50

* LO buffer into the mixer, and the divider pre-amp
xbuffer tankp tankn lo_p lo_n vbn vdd 0 lo_buffer
xmix_p lo_p 0 cap_cmim w=7.3u l=7.3u
xmix_n lo_n 0 cap_cmim w=7.3u l=7.3u
xpreamp lo_p lo_n pre_p pre_n vbn vdd 0 div_preamp

* wiring between the blocks, as in the coverage bench
xw_tankp tankp 0 cparasitic c=10f
xw_tankn tankn 0 cparasitic c=10f
xw_lop lo_p 0 cparasitic c=10f
xw_lon lo_n 0 cparasitic c=10f
xw_vbp vbp 0 cparasitic c=15f
xw_vgp vgp 0 cparasitic c=15f
xw_prep pre_p 0 cparasitic c=5f
xw_pren pre_n 0 cparasitic c=5f
xw_vbn vbn 0 cparasitic c=60f
"""

TUNE_DECK = """phase model block run: core with the clover at code 32, VTUNE 0.6, 0.2 and 1.0 V
.include {header}
.include {netlist}

{surroundings}
* code 32
rbank0 0 bank0 1k
rbank1 0 bank1 1k
rbank2 0 bank2 1k
rbank3 0 bank3 1k
rbank4 0 bank4 1k
rbank5 high_source bank5 1k
vtune tune_source 0 pwl(0 0.6 {step_low} 0.6 {step_low_end} 0.2 {step_high} 0.2 {step_high_end} 1.0)

* a 100 ps kick across the tank starts the core
ikick tankn tankp pwl(0 0 3n 0 3.05n 10u 3.1n 0)

.save v(tankp) v(tankn) v(vtune) i(vsense)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* varicap well diode: NaN above about 50 C, see the coverage bench
altermod d.xcore.xvar.xv.dsubw tlevc=1
tran 2p {stop} 0 2p
let tank = v(tankp) - v(tankn)
let tune = v(vtune)
let core = i(vsense)
wrdata tune.data tank tune core
.endc
.end
"""

TANK_DECK = """phase model block run: passive tank by bank code, admittance across the tank
.include {header}
.include {netlist}

* The pair is scaled away, so the admittance is that of the coil, bank,
* varactor, band capacitor and loads.
.options sparse

{surroundings}
vtune tune_source 0 0.6
vbit0 bank0 0 0
vbit1 bank1 0 0
vbit2 bank2 0 0
vbit3 bank3 0 0
vbit4 bank4 0 0
vbit5 bank5 0 0
iprobe tankn tankp dc 0 ac 1

.csparam supply = {supply}

.control
set num_threads=1
altermod d.xcore.xvar.xv.dsubw tlevc=1
alter @n.xcore.xpair.xmn1.nsg13_lv_nmos[mult] = 1e-6
alter @n.xcore.xpair.xmn2.nsg13_lv_nmos[mult] = 1e-6
alter @n.xcore.xpair.xmp1.nsg13_lv_pmos[mult] = 1e-6
alter @n.xcore.xpair.xmp2.nsg13_lv_pmos[mult] = 1e-6
{bands}.endc
.end
"""

TANK_BAND = """alter vband dc = {level} * supply
foreach code {codes}
  let bits = $code
{bit_lines}  op
  ac lin 3 {low:.4g} {high:.4g}
  let y = 1 / (v(tankp) - v(tankn))
  let g_low = real(y[0])
  let g_mid = real(y[1])
  let g_high = real(y[2])
  let b_low = imag(y[0])
  let b_mid = imag(y[1])
  let b_high = imag(y[2])
  echo "g_band{band}_code_$code = $&g_low $&g_mid $&g_high"
  echo "b_band{band}_code_$code = $&b_low $&b_mid $&b_high"
end
"""

# Band 1 gives the bit steps and loss. Band 2 is read at code 32 only, about
# its own carrier there, for the band step.
TANK_FREQUENCIES = {1: np.array([5.05e9, 5.25e9, 5.45e9]), 2: np.array([5.30e9, 5.50e9, 5.70e9])}
TANK_CODES = {1: AC_CODES, 2: (CODE,)}

# Each coil is read at 100 MHz, where its joint capacitors do not matter:
# once driven across its tank ports, and once from the aggressor with the
# tank ports open.
COIL_DECK = """phase model block run: coil inductance and coupling to the aggressor
.include {header}
.include {netlist}

xloop_self tank_p1 tank_n1 agg_p1 0 loop
rloop_self agg_p1 0 1g
iloop_self tank_n1 tank_p1 dc 0 ac 1
rloop_self_dc tank_n1 0 1g

xloop_mutual tank_p2 tank_n2 agg_p2 0 loop
iloop_mutual 0 agg_p2 dc 0 ac 1
rloop_mutual_dc tank_n2 0 1g

xclover_self tank_p3 tank_n3 agg_p3 0 clover
rclover_self agg_p3 0 1g
iclover_self tank_n3 tank_p3 dc 0 ac 1
rclover_self_dc tank_n3 0 1g

xclover_mutual tank_p4 tank_n4 agg_p4 0 clover
iclover_mutual 0 agg_p4 dc 0 ac 1
rclover_mutual_dc tank_n4 0 1g

.control
set num_threads=1
ac lin 1 100e6 100e6
let omega = 2 * pi * 100e6
let l_loop = imag(v(tank_p1) - v(tank_n1)) / omega
let l_clover = imag(v(tank_p3) - v(tank_n3)) / omega
let m_loop = imag(v(tank_p2) - v(tank_n2)) / omega
let m_clover = imag(v(tank_p4) - v(tank_n4)) / omega
let l_agg = imag(v(agg_p2)) / omega
echo "coil_l_loop = $&l_loop"
echo "coil_l_clover = $&l_clover"
echo "coil_m_loop = $&m_loop"
echo "coil_m_clover = $&m_clover"
echo "coil_l_agg = $&l_agg"
.endc
.end
"""

# The loop VCO as in the pulling bench: the whole vco cell with the single
# loop, TRIM 8, code 32, test path off, aggressor through 50 ohm.
LOOP_DECK = """phase model block run: loop VCO, aggressor {amplitude} V at {tone_hz:.0f} Hz
.include {header}
.include {netlist}
.include {root}/cells/vco.spice
.include {root}/cells/kultank_loop.spice

vsupply supply_source 0 pwl(0 0 1n {{vdd}})
rsupply supply_source vdd 0.2
vdigital digital_source 0 pwl(0 0 1n {{vddd}})
rdigital digital_source vddd 0.2
ibias ibias 0 20u
rbias ibias 0 1meg

vtune tune_source 0 0.6
rtune tune_source vtune 1k
vhigh high_source 0 pwl(0 0 1n {{vdd}})
rhigh high_source high 1k
rlow 0 low 1k

vagg agg_source 0 sin(0 {amplitude} {tone_hz:.1f})
ragg agg_source aggp 50

* start-up kick, as in the pulling bench
ikick 0 xdut.tankp pulse(0 50u 2n 20p 20p 100p 1)

xdut aggp 0 vtune low low low low low high low low low low high ibias low lo_p lo_n clk_div vdd vddd 0 kultank_loop

xmix_p lo_p 0 cap_cmim w=7.3u l=7.3u
xmix_n lo_n 0 cap_cmim w=7.3u l=7.3u
xclock clk_div 0 cparasitic c=4f

* The pulling bench's integration: trapezoidal rule at 10 ps and the
* default reltol. This step reads the carrier low, so the free run that
* places the tones uses the same.
.options reltol=1e-3 method=trap

.save v(lo_p) v(lo_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {stop} 0 10p
let lo = v(lo_p) - v(lo_n)
wrdata {data} lo
.endc
.end
"""


def surroundings(ramp, band="* BAND low, band 1\nrband 0 band 1k"):
    if ramp:
        return TANK_SURROUNDINGS.format(supply="pwl(0 0 1n {vdd})", bias="pwl(0 0 1n 20u)", band=band)
    return TANK_SURROUNDINGS.format(supply="{vdd}", bias="20u", band=band)


def tune_deck(header, netlist):
    step_low = LEAD
    step_high = LEAD + TUNE_STEP
    stop = LEAD + 2 * TUNE_STEP
    return TUNE_DECK.format(header=header, netlist=netlist, surroundings=surroundings(True),
                            step_low=f"{step_low:.4g}", step_low_end=f"{step_low + 100e-12:.4g}",
                            step_high=f"{step_high:.4g}", step_high_end=f"{step_high + 100e-12:.4g}",
                            stop=f"{stop:.4g}")


def tune_windows():
    """Read window of each VTUNE point, in the deck's order."""
    return {0.6: (LEAD - TUNE_LEAD_READ, LEAD - GUARD),
            0.2: (LEAD + TUNE_SETTLE, LEAD + TUNE_STEP - GUARD),
            1.0: (LEAD + TUNE_STEP + TUNE_SETTLE, LEAD + 2 * TUNE_STEP - GUARD)}


def read_tune(path):
    """Carrier at each VTUNE point, and the amplitude and core current at 0.6 V."""
    waves = read_wrdata(path)
    t = column(waves, "time")
    tank = column(waves, "tank")
    tune = column(waves, "tune")
    core = column(waves, "core")
    result = {"frequency": {}}
    for control, (start, stop) in tune_windows().items():
        if t[-1] < stop:
            raise MeasureError(f"{path}: transient ends at {t[-1] * 1e9:.1f} ns, before the read at {control} V")
        inside = (t >= start) & (t <= stop)
        # the varactor's wells carry the tank's second harmonic onto VTUNE
        if abs(float(np.mean(tune[inside])) - control) > 0.01:
            raise MeasureError(f"{path}: VTUNE is not {control} V from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
        shift = drift(t, tank, start, stop)
        change = growth(t, tank, start, stop)
        if abs(shift) > DRIFT_LIMIT or abs(change) > GROWTH_LIMIT:
            raise MeasureError(f"{path}: unsettled at {control} V ({shift / 1e6:+.2f} MHz, {100 * change:+.1f}%)")
        result["frequency"][control] = frequency(t, tank, start, stop)

    # amplitude and current over whole periods at 0.6 V
    start, stop = tune_windows()[V_MID]
    edges = crossings(t, tank, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    mids, swings = envelope(t, tank)
    keep = (mids >= edges[0]) & (mids <= edges[-1])
    result["amplitude"] = 0.5 * float(np.median(swings[keep]))
    inside = (t >= edges[0]) & (t <= edges[-1])
    result["current"] = float(np.trapezoid(core[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return result


def tank_deck(header, netlist):
    # one bit a step: its level from the lowest bit, then the rest shifted down
    steps = [f"  let level = bits - 2 * floor(bits / 2)\n  alter vbit{bit} dc = level * supply\n"
             for bit in range(BITS)]
    bit_lines = "  let bits = floor(bits / 2)\n".join(steps)
    bands = "".join(TANK_BAND.format(band=band, level=BAND_LEVEL[band], bit_lines=bit_lines,
                                     codes=" ".join(str(code) for code in TANK_CODES[band]),
                                     low=TANK_FREQUENCIES[band][0], high=TANK_FREQUENCIES[band][-1])
                    for band in TANK_CODES)
    return TANK_DECK.format(header=header, netlist=netlist, supply="{vdd}", bands=bands,
                            surroundings=surroundings(False, "* BAND from the control block\nvband band 0 0"))


def read_tank(text, source="tank.log"):
    """Conductance and susceptance across the passive tank at TANK_FREQUENCIES, by band and code."""
    admittance = {}
    for band, codes in TANK_CODES.items():
        admittance[band] = {}
        for code in codes:
            values = []
            for part in ("g", "b"):
                name = f"{part}_band{band}_code_{code}"
                found = re.findall(rf"^{name}\s*=\s*(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
                if len(found) != 1:
                    raise MeasureError(f"{source}: expected one line of {name}, found {len(found)}")
                try:
                    values.append(np.array([float(value) for value in found[0]]))
                except ValueError:
                    raise MeasureError(f"{source}: {name} is not three numbers") from None
            admittance[band][code] = tuple(values)
    return admittance


def coil_deck(header, netlist):
    return COIL_DECK.format(header=header, netlist=netlist)


def read_coil(text, source="coil.log"):
    names = ("l_loop", "l_clover", "m_loop", "m_clover", "l_agg")
    coil = {name: logged(text, f"coil_{name}", source) for name in names}
    for name in ("l_loop", "l_clover", "l_agg"):
        if not coil[name] > 0:
            raise MeasureError(f"{source}: {name} = {coil[name]:g} H")
    return coil


def loop_deck(header, netlist, amplitude, tone, stop, data):
    return LOOP_DECK.format(header=header, netlist=netlist, root=os.path.abspath(ROOT), amplitude=amplitude,
                            tone_hz=tone, stop=f"{stop:.4g}", data=data)


def loop_carrier(path):
    waves = read_wrdata(path)
    return frequency(column(waves, "time"), column(waves, "lo"), FREE_FROM, FREE_STOP)


def loop_beat(path, tone):
    waves = read_wrdata(path)
    return beat(column(waves, "time"), column(waves, "lo"), tone, TONE_FROM, TONE_STOP)


# Parameters

def parameters(tune, admittance, coil, coupling="m_clover"):
    """The model's parameters from the block runs.

    The tuning describes the product's tank: the clover's inductance, the
    clover core's carrier at code 32 in band 1 and the passive tank's steps,
    band step and loss. `coupling` picks the coil whose field the model feels.
    """
    inductance = coil["l_clover"]
    fixed, slope, curve = varactor_fit(inductance, tune["frequency"], V_MID)
    ends = [slope + 2 * curve * (control - V_MID) for control in VTUNE_ENDS]
    if min(ends) * max(ends) <= 0:
        raise MeasureError("the varactor fit turns inside the control's range, so its ends are not its range")
    omegas = 2 * math.pi * TANK_FREQUENCIES[1]
    steps = bit_steps({code: admittance[1][code][1][1] / omegas[1] for code in AC_CODES}, BITS)
    carrier = tune["frequency"][V_MID]
    band_capacitor, _ = band_step(inductance, carrier, admittance)
    fixed -= sum(step for bit, step in enumerate(steps) if CODE >> bit & 1) + band_capacitor

    # tank loss at the carrier, from the passive tank at code 32
    conductance = float(np.polyval(np.polyfit(TANK_FREQUENCIES[1], admittance[1][CODE][0], 2), carrier))
    if not conductance > 0:
        raise MeasureError(f"passive tank conductance {conductance:g} S at the carrier")
    quality = 2 * math.pi * carrier * capacitance(inductance, carrier) / conductance
    model = {"L": inductance, "C_fixed": fixed, "C_band": band_capacitor, "V_mid": V_MID, "C_var1": slope,
             "C_var2": curve, "Q": quality, "A": tune["amplitude"], "L_agg": coil["l_agg"], "M": coil[coupling]}
    for bit, step in enumerate(steps):
        model[f"C_bit{bit}"] = step
    return model


def tank_capacitance(inductance, frequencies, susceptance, at):
    """The passive tank's capacitance beside the inductance, B / omega + 1 / (omega^2 L), at a frequency."""
    omegas = 2 * math.pi * np.asarray(frequencies)
    values = np.asarray(susceptance) / omegas + 1.0 / (omegas ** 2 * inductance)
    return float(np.polyval(np.polyfit(np.asarray(frequencies) / 1e9, values, 2), at / 1e9))


def band_step(inductance, carrier, admittance):
    """The tank's step from band 1 to band 2 at code 32, and the carrier it leaves in band 2.

    We take the step between band 1's carrier and band 2's rather than at one
    frequency, so it also holds the coil's rise in effective inductance
    between the bands, which the model's constant L can't follow.
    """
    low = tank_capacitance(inductance, TANK_FREQUENCIES[1], admittance[1][CODE][1], carrier)
    total = capacitance(inductance, carrier)
    upper = carrier
    for _ in range(20):
        step = low - tank_capacitance(inductance, TANK_FREQUENCIES[2], admittance[2][CODE][1], upper)
        if not (math.isfinite(step) and 0 < step < total):
            raise MeasureError(f"band step of {step * 1e15:.3f} fF at code {CODE}")
        previous, upper = upper, 1.0 / (2 * math.pi * math.sqrt(inductance * (total - step)))
        if abs(upper - previous) < 1e3:
            return step, upper
    raise MeasureError(f"band 2's carrier at code {CODE} does not settle")


def model_carrier(model, code, control, band=1):
    """Free-running carrier by the model's own equation."""
    bank = sum(model[f"C_bit{bit}"] for bit in range(BITS) if code >> bit & 1)
    offset = control - model["V_mid"]
    tank = (model["C_fixed"] + (model["C_band"] if band == 1 else 0.0) + bank
            + model["C_var1"] * offset + model["C_var2"] * offset ** 2)
    return 1.0 / (2 * math.pi * math.sqrt(model["L"] * tank))


def print_parameters(model, tune, coil, tag, coupling):
    print(f"{tag}: model parameters, tuning from the clover core, coupling from the {coupling[2:]} coil")
    print(f"model_l_nh = {model['L'] * 1e9:.5f}")
    print(f"model_c_fixed_ff = {model['C_fixed'] * 1e15:.3f}")
    print(f"model_c_band_ff = {model['C_band'] * 1e15:.3f}")
    for bit in range(BITS):
        print(f"model_c_bit{bit}_ff = {model[f'C_bit{bit}'] * 1e15:.4f}")
    print(f"model_c_var1_ff_per_v = {model['C_var1'] * 1e15:.4f}")
    print(f"model_c_var2_ff_per_v2 = {model['C_var2'] * 1e15:.4f}")
    print(f"model_q = {model['Q']:.4f}")
    print(f"model_a_v = {model['A']:.4f}")
    resistance = model["Q"] * 2 * math.pi * tune["frequency"][V_MID] * model["L"]
    print(f"model_rp_ohm = {resistance:.2f}")
    print(f"model_i_osc_ma = {model['A'] / resistance * 1e3:.4f}")
    print(f"model_core_ma = {tune['current'] * 1e3:.4f}")
    print(f"model_l_agg_nh = {model['L_agg'] * 1e9:.5f}")
    print(f"model_m_ph = {model['M'] * 1e12:.4f}")
    print(f"model_m_clover_ph = {coil['m_clover'] * 1e12:.4f}")
    for control in sorted(tune["frequency"]):
        print(f"core_f_{control * 10:02.0f}_ghz = {tune['frequency'][control] / 1e9:.6f}")
    print(f"{tag}: model code {CODE} at {V_MID} V: {model_carrier(model, CODE, V_MID, 1) / 1e9:.6f} GHz in band 1, "
          f"{model_carrier(model, CODE, V_MID, 2) / 1e9:.6f} GHz in band 2")


# Model runs

def compile_model(folder):
    source = os.path.join(os.path.abspath(ROOT), "model", "vco_phase.va")
    target = os.path.join(folder, "vco_phase.osdi")
    with open(os.path.join(folder, "openvaf.log"), "w") as handle:
        result = subprocess.run(["openvaf", source, "-o", target], stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not os.path.isfile(target):
        raise SimulationError(f"openvaf could not compile {source}, see {folder}/openvaf.log")
    init = os.path.join(folder, "model_init")
    os.makedirs(init, exist_ok=True)
    with open(os.path.join(init, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nosdi {target}\n")
    return dict(os.environ, SPICE_USERINIT_DIR=init)


def model_card(name, model, code, band=1):
    values = " ".join(f"{key}={value:.9g}" for key, value in model.items())
    return f".model {name} vco_phase code={code} band={band} {values}"


MODEL_TUNING_DECK = """phase model: every code at VTUNE {controls} V in band {band}
{cards}
{sources}
{instances}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
wrdata {data} {outputs}
.endc
.end
"""


def model_tuning(model, env, tag, controls=VTUNE_ENDS, band=1):
    """Carrier of every code at each control voltage in one band, from the model's own transient.

    Returns {code: [carrier at each control]}.
    """
    name = f"model_tuning{SUFFIX[band]}"
    cards = "\n".join(model_card(f"vco_code{code}", model, code, band) for code in range(1 << BITS))
    sources = "\n".join(f"vtune{index} tune{index} 0 {control}" for index, control in enumerate(controls))
    instances = []
    outputs = []
    for code in range(1 << BITS):
        for index in range(len(controls)):
            instances.append(f"n{code}_{index} out{code}_{index} tune{index} 0 0 vco_code{code}")
            outputs.append(f"v(out{code}_{index})")
    deck = MODEL_TUNING_DECK.format(controls=", ".join(f"{control:g}" for control in controls), band=band,
                                    cards=cards, sources=sources, instances="\n".join(instances),
                                    step=f"{MODEL_STEP:.3g}", stop=f"{MODEL_FREE_STOP:.4g}", data=f"{name}.data",
                                    outputs=" ".join(outputs))
    finish(start(f"{name}.sp", deck, env), tag)
    waves = read_wrdata(f"{name}.data")
    t = column(waves, "time")
    return {code: [frequency(t, column(waves, f"v(out{code}_{index})"), MODEL_FREE_FROM, MODEL_FREE_STOP)
                   for index in range(len(controls))]
            for code in range(1 << BITS)}


def coverage_ranges(carriers):
    """Each code's range, from its carriers over the control's sweep."""
    return {code: (min(values), max(values)) for code, values in carriers.items()}


def coverage_figures(ranges, band=1):
    return gap_overlap(ranges, *EDGES[band])


def print_coverage(carriers, tag, band=1):
    """The model's reach, gap and least overlap over every code in one band."""
    ranges = coverage_ranges(carriers)
    widest, least, pair = coverage_figures(ranges, band)
    low = min(low for low, _ in ranges.values())
    high = max(high for _, high in ranges.values())
    print(f"{tag}: band {band}, {EDGES[band][0] / 1e9:.2f} to {EDGES[band][1] / 1e9:.2f} GHz: model codes reach "
          f"{low / 1e9:.4f} to {high / 1e9:.4f} GHz, least overlap at codes {pair[0]}-{pair[1]}")
    print(f"model_gap_mhz{SUFFIX[band]} = {widest / 1e6:.3f}")
    print(f"model_overlap_min_pct{SUFFIX[band]} = {least:.2f}")


MODEL_TONE_DECK = """phase model: code 32 at VTUNE 0.6 V, aggressor {amplitude} V
{card}
vtune vtune 0 0.6
{instances}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
wrdata {data} {outputs}
.endc
.end
"""


def model_lock(model, env, tag, amplitude=AGG_AMP, offset=OFFSET, stop=MODEL_TONE_STOP, name="model_tones"):
    """Free-running carrier, then the two tones about it; returns carrier, tones, beats and the solve."""
    card = model_card("vco", model, CODE)
    free = MODEL_TONE_DECK.format(amplitude=0, card=card, instances="nfree out vtune 0 0 vco",
                                  step=f"{MODEL_STEP:.3g}", stop=f"{MODEL_FREE_STOP:.4g}",
                                  data=f"{name}_free.data", outputs="v(out)")
    finish(start(f"{name}_free.sp", free, env), tag)
    waves = read_wrdata(f"{name}_free.data")
    carrier = frequency(column(waves, "time"), column(waves, "v(out)"), MODEL_FREE_FROM, MODEL_FREE_STOP)

    tones = (carrier + offset, carrier - offset)
    instances = []
    for side, tone in zip(("upper", "lower"), tones):
        instances.append(f"vagg_{side} source_{side} 0 sin(0 {amplitude} {tone:.1f})")
        instances.append(f"ragg_{side} source_{side} agg_{side} 50")
        instances.append(f"n{side} out_{side} vtune agg_{side} 0 vco")
    deck = MODEL_TONE_DECK.format(amplitude=amplitude, card=card, instances="\n".join(instances),
                                  step=f"{MODEL_STEP:.3g}", stop=f"{stop:.4g}", data=f"{name}.data",
                                  outputs="v(out_upper) v(out_lower)")
    finish(start(f"{name}.sp", deck, env), tag)
    waves = read_wrdata(f"{name}.data")
    t = column(waves, "time")
    beats = tuple(beat(t, column(waves, f"v(out_{side})"), tone, MODEL_TONE_FROM, stop)
                  for side, tone in zip(("upper", "lower"), tones))
    f0, lock = two_tone((tones[0], beats[0]), (tones[1], beats[1]))
    return carrier, tones, beats, f0, lock


def tank_blocks(header, netlist, tag):
    """The three block runs that set the model's tuning, side by side."""
    jobs = {"tune": start("tune.sp", tune_deck(header, netlist)),
            "tank": start("tank.sp", tank_deck(header, netlist)),
            "coil": start("coil.sp", coil_deck(header, netlist))}
    logs = wait_all(jobs, tag)
    return read_tune("tune.data"), read_tank(logs["tank"]), read_coil(logs["coil"])


def wait_all(jobs, tag):
    """Finish every job, even after one fails, and raise the first failure."""
    failure = None
    logs = {}
    for name, job in jobs.items():
        try:
            logs[name] = finish(job, tag)
        except SimulationError as error:
            failure = failure or error
    if failure:
        raise failure
    return logs


def elapsed(since):
    return f"{time.time() - since:.0f} s"
