#!/usr/bin/env python3
"""kultank pulling by the amplifier's coil, clover against single loop, in both bands side by side."""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import command  # noqa: E402
from command import SimulationError, environment  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.freq import frequency  # noqa: E402
from measure.spur import spur_dbc  # noqa: E402
from measure.wave import column, read_wrdata  # noqa: E402

TAG = "pulling"
BANDS = (1, 2)
COILS = ("clover", "loop")

# Both VCOs meet tones of one source level, each 20 MHz above its own carrier
AGG_AMP = 0.1
OFFSET = 20e6

# Free run, and the window its carrier is read over
FREE_STOP = 40e-9
FREE_FROM = 25e-9

# Tone run: a 400 ns record from 40 ns, 2.5 MHz bins
TONE_STOP = 440e-9
SETTLE = 40e-9

# The loop beats about 15 MHz from its tone, 6.1 bins of the 400 ns record.
# Each line is summed over 2 bins a side (99% of a Blackman-Harris line), so
# the carrier's skirt, below -89 dB past 4 bins, stays out of the sideband.
LINE_BINS = 2

DECK = """kultank pulling, band {band}: {purpose}
.include {header}
.include {netlist}
.include {root}/cells/vco.spice
.include {root}/cells/kultank.spice
.include {root}/cells/kultank_loop.spice

* The two VCOs sit in one netlist with their own supplies, pins and
* aggressor sources, so each transient runs both.

* supplies, per VCO
vsc supc 0 pwl(0 0 1n {{vdd}})
rsc supc vddc 0.2
vdc supdc 0 pwl(0 0 1n {{vddd}})
rdc supdc vdddc 0.2
vsl supl 0 pwl(0 0 1n {{vdd}})
rsl supl vddl 0.2
vdl supdl 0 pwl(0 0 1n {{vddd}})
rdl supdl vdddl 0.2

* bias current, drawn out of IBIAS
ibc ibc 0 20u
rbc ibc 0 1meg
ibl ibl 0 20u
rbl ibl 0 1meg

* controls: nominal code 32, TRIM 8, test path off, BAND {band_level}
vtune vt0 0 0.6
rtc vt0 vtc 1k
rtl vt0 vtl 1k
vhi hi0 0 pwl(0 0 1n {{vdd}})
rhic hi0 hic 1k
rhil hi0 hil 1k
rloc 0 loc 1k
rlol 0 lol 1k

* aggressor, 1 nH coil driven through 50 ohm
vac ac0 0 {source_clover}
rac ac0 aggpc 50
val al0 0 {source_loop}
ral al0 aggpl 50

* One short pulse starts each core. The startup bench's noise source puts a
* breakpoint every few picoseconds, which would triple the cost of this run.
ikc 0 xc.tankp pulse(0 50u 2n 20p 20p 100p 1)
ikl 0 xl.tankp pulse(0 50u 2n 20p 20p 100p 1)

xc aggpc 0 vtc loc loc loc loc loc hic {band_clover} loc loc loc hic ibc loc lopc lonc clkc vddc vdddc 0 kultank
xl aggpl 0 vtl lol lol lol lol lol hil {band_loop} lol lol lol hil ibl lol lopl lonl clkl vddl vdddl 0 kultank_loop

* mixer load, counter input
xmpc lopc 0 cap_cmim w=7.3u l=7.3u
xmnc lonc 0 cap_cmim w=7.3u l=7.3u
xmpl lopl 0 cap_cmim w=7.3u l=7.3u
xmnl lonl 0 cap_cmim w=7.3u l=7.3u
xkc clkc 0 cparasitic c=4f
xkl clkl 0 cparasitic c=4f

* Both VCOs run 480 ns, so this bench alone relaxes reltol to the ngspice
* default and integrates by the trapezoidal rule at 10 ps steps. That step
* reads the carrier about 49 MHz low, but the free and tone runs share it,
* so each tone still sits 20 MHz from the carrier of the same integration.
.options reltol=1e-3 method=trap

.save v(lopc) v(lonc) v(lopl) v(lonl)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {stop} 0 10p
let lo_clover = v(lopc) - v(lonc)
let lo_loop = v(lopl) - v(lonl)
wrdata {data} lo_clover lo_loop
.endc
.end
"""


def deck(header, netlist, root, band, tones, stop, data):
    """One band's deck: free-running without tones, else each VCO with its own tone."""
    high = band == 2
    if tones:
        purpose = f"tones of {AGG_AMP:g} V, {OFFSET / 1e6:g} MHz above each carrier"
        sources = {coil: f"sin(0 {AGG_AMP:g} {tones[coil]:.1f})" for coil in COILS}
    else:
        purpose = "free-running"
        sources = {coil: "0" for coil in COILS}
    return DECK.format(header=header, netlist=netlist, root=root, band=band, purpose=purpose,
                       band_level="high" if high else "low",
                       band_clover="hic" if high else "loc", band_loop="hil" if high else "lol",
                       source_clover=sources["clover"], source_loop=sources["loop"],
                       stop=f"{stop:.4g}", data=data)


def free_data(band):
    return f"free_band{band}.data"


def pulled_data(band):
    return f"pulled_band{band}.data"


# Measurements

def carriers(path):
    """Free-running carrier of each coil's VCO, over whole periods of the read window."""
    waves = read_wrdata(path)
    t = column(waves, "time")
    if t[-1] < FREE_STOP - 1e-12:
        raise MeasureError(f"{path}: transient ends at {t[-1] * 1e9:.1f} ns, before {FREE_STOP * 1e9:.0f} ns")
    return {coil: frequency(t, column(waves, f"lo_{coil}"), FREE_FROM, FREE_STOP) for coil in COILS}


def pulled(path, tones):
    """Pulled carrier, beat (tone less carrier) and worst spur of each coil's VCO."""
    waves = read_wrdata(path)
    t = column(waves, "time")
    if t[-1] < TONE_STOP - 1e-12:
        raise MeasureError(f"{path}: transient ends at {t[-1] * 1e9:.1f} ns, before {TONE_STOP * 1e9:.0f} ns")
    keep = t >= SETTLE
    result = {}
    for coil in COILS:
        lo = column(waves, f"lo_{coil}")[keep]
        carrier = frequency(t[keep], lo, SETTLE, TONE_STOP)
        result[coil] = {"pulled": carrier, "beat": tones[coil] - carrier,
                        "spur": spur_dbc(t[keep], lo, tones[coil], bins=LINE_BINS)}
    return result


def figures(free, tones, lines, suffix=""):
    """Printed figures of one band: every coil's reads, the loop's beat and lock range, the rejection."""
    out = {}
    for coil in COILS:
        out[f"free_{coil}_ghz{suffix}"] = f"{free[coil] / 1e9:.6f}"
        out[f"tone_{coil}_ghz{suffix}"] = f"{tones[coil] / 1e9:.6f}"
        out[f"beat_{coil}_mhz{suffix}"] = f"{lines[coil]['beat'] / 1e6:.3f}"
        out[f"spur_{coil}_dbc{suffix}"] = f"{lines[coil]['spur']:.2f}"

    # Adler: an unlocked oscillator beats at sqrt(df^2 - f_lock^2)
    beat = lines["loop"]["beat"]
    lock = math.sqrt(max(OFFSET ** 2 - beat ** 2, 0.0))
    out[f"single_beat_mhz{suffix}"] = f"{beat / 1e6:.3f}"
    out[f"single_lock_range_mhz{suffix}"] = f"{lock / 1e6:.3f}"
    out[f"spur_rejection_db{suffix}"] = f"{lines['loop']['spur'] - lines['clover']['spur']:.2f}"
    return out


def suffix(band):
    return "" if band == 1 else f"_band{band}"


# Runs

def main():
    if os.environ.get("SIGNOFF_BAND") is not None:
        raise SimulationError("the bench runs both bands itself, so a BAND parameter has no place in its rows")
    root = os.getcwd()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    os.chdir(environment("SIGNOFF_DIR"))

    # The bands run side by side, one ngspice process each: first free, then with the tones
    jobs = {}
    free = {}
    tones = {}
    try:
        for band in BANDS:
            jobs[band] = command.start(f"free_band{band}.sp",
                                       deck(header, netlist, root, band, None, FREE_STOP, free_data(band)))
        for band in BANDS:
            command.finish(jobs.pop(band), TAG)
            free[band] = carriers(free_data(band))
            tones[band] = {coil: free[band][coil] + OFFSET for coil in COILS}
            jobs[band] = command.start(f"tone_band{band}.sp",
                                       deck(header, netlist, root, band, tones[band], TONE_STOP, pulled_data(band)))
        for band in BANDS:
            command.finish(jobs.pop(band), TAG)
    finally:
        for process, _, _ in jobs.values():
            process.kill()

    return command.print_figures(
        TAG, [(f"band {band}",
               lambda band=band: figures(free[band], tones[band], pulled(pulled_data(band), tones[band]),
                                         suffix(band)))
              for band in BANDS], (MeasureError,))


if __name__ == "__main__":
    command.run(main, TAG, (MeasureError,))
