#!/usr/bin/env python3
"""Lock range of the phase-domain model against the loop VCO on transistors, and the model's coverage in both bands."""

import os
import resource
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import phase_model as pm  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.beat import two_tone  # noqa: E402

TAG = "lockrange"


def main():
    began = time.time()
    header = pm.environment("SIGNOFF_HEADER")
    netlist = pm.environment("SIGNOFF_NETLIST")
    os.chdir(pm.environment("SIGNOFF_DIR"))
    model_env = pm.compile_model(os.getcwd())

    # Block runs, at most three at once: the tones wait for the free run's carrier
    jobs = {}
    try:
        jobs["tune"] = pm.start("tune.sp", pm.tune_deck(header, netlist))
        jobs["free"] = pm.start("free.sp", pm.loop_deck(header, netlist, 0, pm.OFFSET, pm.FREE_STOP, "free.data"))
        jobs["tank"] = pm.start("tank.sp", pm.tank_deck(header, netlist))
        admittance = pm.read_tank(pm.finish(jobs.pop("tank"), TAG))
        coil = pm.read_coil(pm.finish(pm.start("coil.sp", pm.coil_deck(header, netlist)), TAG))

        pm.finish(jobs.pop("free"), TAG)
        carrier = pm.loop_carrier("free.data")
        tones = {"upper": carrier + pm.OFFSET, "lower": carrier - pm.OFFSET}
        for side, tone in tones.items():
            jobs[side] = pm.start(f"tone_{side}.sp", pm.loop_deck(header, netlist, pm.AGG_AMP, tone, pm.TONE_STOP,
                                                                f"tone_{side}.data"))
        pm.finish(jobs.pop("tune"), TAG)
        tune = pm.read_tune("tune.data")
        pm.wait_all({side: jobs.pop(side) for side in list(tones)}, TAG)
    finally:
        for process, _, _ in jobs.values():
            process.kill()

    beats = {side: pm.loop_beat(f"tone_{side}.data", tone) for side, tone in tones.items()}
    f0, lock = two_tone((tones["upper"], beats["upper"]), (tones["lower"], beats["lower"]))
    print(f"free_loop_ghz = {carrier / 1e9:.6f}")
    for side in tones:
        print(f"tone_{side}_ghz = {tones[side] / 1e9:.6f}")
        print(f"beat_{side}_mhz = {beats[side] / 1e6:.4f}")
    print(f"solved_loop_ghz = {f0 / 1e9:.6f}")
    print(f"lock_transistor_mhz = {lock / 1e6:.4f}")

    # The model: tuning from the clover core, coupling from the loop coil
    model = pm.parameters(tune, admittance, coil, coupling="m_loop")
    pm.print_parameters(model, tune, coil, TAG, "m_loop")
    carriers = pm.model_tuning(model, model_env, TAG)
    for control, value in zip(pm.VTUNE_ENDS, carriers[pm.CODE]):
        print(f"{TAG}: model code {pm.CODE} at {control} V: {value / 1e9:.6f} GHz, "
              f"{(value - tune['frequency'][control]) / 1e6:+.3f} MHz from the core")
    pm.print_coverage(carriers, TAG)
    pm.print_coverage(pm.model_tuning(model, model_env, TAG, band=2), TAG, band=2)

    free, model_tones, model_beats, model_f0, model_lock = pm.model_lock(model, model_env, TAG)
    print(f"model_free_ghz = {free / 1e9:.6f}")
    for side, tone, value in zip(("upper", "lower"), model_tones, model_beats):
        print(f"model_tone_{side}_ghz = {tone / 1e9:.6f}")
        print(f"model_beat_{side}_mhz = {value / 1e6:.4f}")
    print(f"model_solved_ghz = {model_f0 / 1e9:.6f}")
    print(f"lock_model_mhz = {model_lock / 1e6:.4f}")
    print(f"error_pct = {100 * abs(model_lock - lock) / lock:.3f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{TAG}: {(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU minutes in all, {pm.elapsed(began)} of wall time")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, pm.SimulationError, OSError) as error:
        print(f"{TAG}: failure: {error}")
        sys.exit(1)
