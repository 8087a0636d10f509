#!/usr/bin/env python3
"""Records from the phase-domain model: tuning in both bands at a corner, and lock range against aggressor level."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import phase_model as pm  # noqa: E402
from measure import MeasureError  # noqa: E402

TAG = "model records"

CONTROLS = [0.2 + 0.1 * step for step in range(9)]

# The tone sits at 20 MHz per 0.1 V of source, so every level beats at
# about the same share of its offset as the lockrange bench does.
LEVELS = [0.025, 0.05, 0.1, 0.2, 0.4]
OFFSET_PER_VOLT = 200e6


def tuning(header, netlist, corner):
    tune, admittance, coil = pm.tank_blocks(header, netlist, TAG)
    model = pm.parameters(tune, admittance, coil)
    print(f"{TAG}: tuning at {corner} in both bands, from the model with parameters from block runs at {corner}")
    pm.print_parameters(model, tune, coil, TAG, "m_clover")
    env = pm.compile_model(os.getcwd())
    carriers = {band: pm.model_tuning(model, env, TAG, CONTROLS, band) for band in pm.EDGES}
    with open("model_tuning.csv", "w") as handle:
        handle.write("band,code," + ",".join(f"f_{control:.1f}v_hz" for control in CONTROLS) + "\n")
        for band, table in carriers.items():
            for code, values in table.items():
                handle.write(f"{band},{code}," + ",".join(f"{value:.6e}" for value in values) + "\n")
    print(f"{TAG}: model carriers of every code at VTUNE {', '.join(f'{c:.1f}' for c in CONTROLS)} V "
          f"in both bands in model_tuning.csv")
    for band, table in carriers.items():
        for code in (0, 31, 32, 63):
            print(f"{TAG}: band {band}, model code {code}: {table[code][0] / 1e9:.4f} to "
                  f"{table[code][-1] / 1e9:.4f} GHz")
        pm.print_coverage(table, TAG, band)


def level(header, netlist, corner):
    tune, admittance, coil = pm.tank_blocks(header, netlist, TAG)
    env = pm.compile_model(os.getcwd())
    print(f"{TAG}: loop lock range against aggressor level at {corner}, from the model, two tones a level")
    model = pm.parameters(tune, admittance, coil, coupling="m_loop")
    pm.print_parameters(model, tune, coil, TAG, "m_loop")
    with open("model_lock.csv", "w") as handle:
        handle.write("source_v,offset_hz,beat_upper_hz,beat_lower_hz,lock_hz\n")
        for amplitude in LEVELS:
            offset = OFFSET_PER_VOLT * amplitude
            # four whole beats at about 0.75 of the offset, after the read starts
            stop = pm.MODEL_TONE_FROM + 4 / (0.75 * offset)
            _, _, beats, _, lock = pm.model_lock(model, env, TAG, amplitude=amplitude, offset=offset,
                                                 stop=stop, name=f"model_{amplitude:g}")
            handle.write(f"{amplitude:g},{offset:.6e},{beats[0]:.6e},{beats[1]:.6e},{lock:.6e}\n")
            print(f"{TAG}: loop, source {amplitude:g} V, tones {offset / 1e6:.1f} MHz off: "
                  f"lock range {lock / 1e6:.4f} MHz, {lock / amplitude / 1e6:.3f} MHz/V")
            print(f"lock_{amplitude * 1000:.0f}mv_mhz = {lock / 1e6:.5f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("tuning", "level"):
        raise pm.SimulationError("usage: model_records.py tuning|level")
    header = pm.environment("SIGNOFF_HEADER")
    netlist = pm.environment("SIGNOFF_NETLIST")
    corner = pm.environment("SIGNOFF_CORNER")
    os.chdir(pm.environment("SIGNOFF_DIR"))
    {"tuning": tuning, "level": level}[sys.argv[1]](header, netlist, corner)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, pm.SimulationError, OSError) as error:
        print(f"{TAG}: failure: {error}")
        sys.exit(1)
