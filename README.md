# kultank

kultank is a 5.15 to 5.35 GHz LC VCO hard macro on IHP SG13G2, the local
oscillator of a 5 GHz WLAN radio whose power amplifier shares the die. It
runs from one 1.08 to 1.32 V supply over -40 to 85 C on sg13_lv transistors,
with the kit's sg13_hv_svaricap as the varactor. The tank coil is a
four-leaf clover, so the amplifier's field induces opposite voltages in
neighbouring lobes and the pulling spur sits well below that of a plain
loop. A CML divide-by-8 and a SystemVerilog counter let a tester check band
and trim.

```
        VDD                                                          VDDD
         |                                                             |
  IBIAS-[bias]--vbp--[header, TRIM[3:0]]                               |
         |  \--vgp      | vtop                                         |
         |    \-------[PMOS pair, gates AC coupled]                    |
         |  TANKP=======[NMOS pair, DC coupled   ]=====TANKN --[clover coil model]
         |              [varactors]<-- VTUNE                           |
         |              [bank 6 bit]<-- BANK[5:0]                      |
         |              ||                                             |
         +--[LO buffer, AC coupled]==LO_P/LO_N --> mixer, 80 fF per side
         |              ||                                             |
         +--[pre-amp]==[div8: three CML /2, TEST_EN]==[cml2cmos]--clk_div--[freq_counter]
                                                 REF_CLK, RST_N, START, WINDOW,
                                                 COUNT_MIN/MAX -> COUNT, DONE, PASS
```

Every analog block is transistors, and the oscillator core (pairs, header,
varactor, band capacitor and bank) is drawn and extracted. A Verilog-A
phase-domain model takes its parameters from block runs and is compared with
the transistors on the lock range. The counter has a self-checking bench
around an oscillator model, a reset test in Icarus and a run through the
kit's stock OpenROAD flow. doc/datasheet.md gives every figure with its
minimum, typical and maximum over the corners. Every row of the
specification is met in the runs below. The plan's budgets and drawing items
that are not met stand in `signoff/pending`.

## Results

The figures below follow the datasheet. They are from one `.ci/run` on a
clean clone of commit fd67f36 (run E, 2026-12-27), in which `signoff run
signoff/kultank.toml` and `signoff run signoff/core.toml` both ended SIGNOFF
PASS and every planted fault was caught; the datasheet lists the runs.
Every bench that holds the core simulates our own extraction of the drawn
core, with the other blocks as schematics with estimated wire loads and the
lumped coil models.

| row | limit | figure | worst at | source | status |
|---|---|---|---|---|---|
| band_nominal, code 32, 0.6 V (3 ps step) | 5.15 to 5.35 GHz | 5.221 GHz | tt | extracted | met |
| coverage_gap | 0 MHz | 0 MHz | all four corners | extracted | met |
| coverage_gap_mismatch | 0 MHz | 0 MHz | all 8 samples at tt | extracted | met |
| code_overlap | at least 30% | 61.96% (codes 15-16) | slow_hot | extracted | met |
| code_overlap_mismatch | at least 30% | 65.30% (codes 31-32) | sample 8 | extracted | met |
| startup, t90, code 32, VTUNE 0.6 V, TRIM 7 | at most 40 ns | 14.485 ns | slow | extracted | met |
| startup_core, t90 (core configuration), code 32, VTUNE 0.6 V, TRIM 7 | at most 40 ns | 14.485 ns | slow | extracted | met |
| buffer_swing, 80 fF a side | at least 400 mVpp | 481.9 mVpp | slow_hot | extracted | met |
| lo_swing_whole | at least 400 mVpp | 528.0 mVpp | slow_hot | extracted | met |
| spur_rejection | at least 20 dB | 39.84 dB | tt | extracted | met |
| single_loop_unlocked, beat | at least 1 MHz | 15.927 MHz | tt | extracted | met |
| power | at most 16 mW | 8.944 mW | tt | extracted | met |
| count_whole | at most 1 count | 0.747 counts | fast | extracted | met |
| count_whole_top, code 0, VTUNE 1.0 V (project's row, slow_hot) | at most 1 count | 0.914 counts | slow_hot | extracted | met |
| lock_range_model | at most 20% | 3.86% (11.45 MHz transistors, 11.01 MHz model) | tt | model and extracted | met |
| model_coverage_gap, model_code_overlap (project's rows) | 0 MHz, at least 30% | 0 MHz, 68.38% | tt | model | met |
| count_logic | at most 1 count | 0.9 counts | | RTL | met |
| logic_failures | 0 | 0 of 47 cases | | RTL | met |
| logic_reset | 0 | 0 unknown outputs | | RTL | met |
| route_violations | 0 | 0 | | routed | met |
| slack_slow, slack_fast | at least 0 ns | 0.1048 ns, 0.1103 ns | slow | routed | met |
| phase_noise at 1 MHz (stretch) | at most -105 dBc/Hz | -109.4 dBc/Hz | tt | extracted, estimate | met |
| dead_core_count, dead_core_pass (project's rows) | 0 | COUNT 0, PASS 0 | tt | extracted | met |
| coverage_gap_band2, code_overlap_band2 (project's rows) | 0 MHz, at least 30% | 0 MHz, 61.62% (codes 15-16) | slow_hot | extracted | met |
| startup_band2 | at most 40 ns | 12.776 ns | slow | extracted | met |
| buffer_swing_band2, code 0 at 1.0 V | at least 400 mVpp | 557.6 mVpp | slow_hot | extracted | met |
| spur_rejection_band2, single_loop_unlocked_band2 | at least 20 dB, 1 MHz | 40.04 dB, 14.840 MHz | tt | extracted | met |
| model_coverage_gap_band2, model_code_overlap_band2 | 0 MHz, at least 30% | 0 MHz, 68.35% | tt | model | met |
| DRC, LVS, extraction of vco_core | no errors, a match | 0 errors, match | | layout | met |

![tuning](doc/tuning.png)

Each code's range over the control at the four corners, from the coverage
benches of the same run. The datasheet has the start-up envelope, the
pulling spectra of clover and loop and the lock range against the
aggressor's level. `make plots RUN=build/signoff/kultank/spec` regenerates
them (records/plot_datasheet.py) after a sign-off run and `make
model-lockrange`, with `pip install -e ".[plot]"`.

## Drawn core

![vco_core](doc/vco_core.png)

The core is 120.00 x 117.68 um with TANKP and TANKN on TopMetal2 at the top
edge, where the coil lands. `make layout` draws it with klayout.db and the
kit's PCells (layout/vco_core.py with one script each for the pairs, bank and
header), and the picture above is generated from that GDS by layout/plot.py.
The pairs are interdigitated by pairs of fingers with a dummy at each end.
The bank is an 8 x 8 common-centroid array of one drawn unit, with grounded
screens between the plates. Its 64th site is empty and it has no ring of
dummy capacitors, since there is no room inside 120 um.

Magic can't extract the kit's varicap, so the benches simulate our own
netlist (`make extract`): Magic's extraction of a copy of the core in which
the varicap keeps only its metal, with the fingers of each device joined as
the schematic has them and the varicap put back. From that extraction
(`make budget`):

| budget | plan | extracted |
|---|---|---|
| area | 120 x 120 um | 120.00 x 117.68 um |
| tank wiring, differential | 20 fF | 40.4 fF |
| tank wiring, a side to ground with twice the cross term | 40 fF | 78.5 fF (TANKP), 83.3 fF (TANKN) |
| bank step | 1.75 fF | 1.413 fF (schematic 1.598 fF) |
| carry steps against the mean step | within 0.5% | 0.9929 (7 to 8) to 1.0064 (15 to 16) |

The band capacitor is sized on the extracted core. The schematic core alone
holds 182.45 fF at code 0 and 0.6 V against 235.81 fF extracted (tankcap
bench at tt), so it is not a model of the band.

## Records

These make targets run outside CI and leave their logs in build/records. The
design notes give every figure. The coverage, sweep, late-read, sizing,
budget, band-change and model-tuning records and the crossings' start-up,
coverage and buffer runs were taken on the redrawn core (commit 47d3877),
before the divider's pre-amp was doubled. The detector records and the
crossings' detector runs are on the divider of commit 302576c, the whole
circuit at the crossings on that of a6d7cfe, whose offset resistor (50u
against 45u) carries no current once the detector releases. The model's
lock range against level is from commit 376da62.

| target | what it runs | result |
|---|---|---|
| `make coverage-mismatch` | coverage with 8 mismatch samples, band 1 at slow_hot and band 2 at fast | no gap in any sample; least overlap 59.39% (band 1) and 69.73% (band 2) |
| `make fullsweep` | all 64 codes in both bands at both control ends, each read after it has settled, at tt, slow_hot and fast, compared with the coverage bench | gap 0 MHz, least overlap 61.69% (band 2, slow_hot), within 1.37 MHz of the coverage bench |
| `make lateread` | 31 to 32 and 32 to 31 at slow_hot in both bands, read at the coverage bench's window and 300 ns later | largest shift -0.296 MHz |
| `make sizing` | start-up gain at code 0, VTUNE 1.0 V, both bands | 2.19 in band 1 at slow_hot (pending), 2.63 in band 2 there, 3.00 to 4.16 elsewhere |
| `make bandflip` | BAND raised and lowered while the core runs, slow_hot, code 32 | 5.1369 and 5.4410 GHz before and after; least envelope 69.8% going back to band 1 |
| `make detector` | LO swing stepped through 150 to 450 mVpp and back on the schematic blocks from the buffer on (the bench has no core): at 5.25 GHz at tt, slow, slow_hot and fast, and at 5.95 GHz at slow_hot and fast | at 5.25 GHz no stray step at tt, slow and fast and 1 at slow_hot (pending); at 5.95 GHz the first stage runs free at slow_hot (pending) |
| `make crossings` | each block's shortest bench at slow and cold, fast and hot at 1.08 V, and the passives opposite the transistors, and the whole circuit at band 1's top | band 1's core rows hold at every crossing (least overlap 64.80%, least swing 500.5 mVpp, slowest t90 13.97 ns), and the whole circuit counts within 0.30 of the carrier at code 0 and VTUNE 1.0 V; band 2's top misses at fast_slow_rc, and the detector at slow_fast_rc and fast_slow_rc (pending) |
| `make whole-top` | the whole circuit at band 1's top (code 0, VTUNE 1.0 V) at tt, slow and fast, which CI runs at slow_hot only | not run as a target yet; run C read 0.031, 0.136 and 0.104 counts there |
| `make budget` | area, tank wiring and carry steps from the extraction | the table above |
| `make model-tuning` | the model's 64 codes over VTUNE in both bands at each corner, its parameters from block runs there | gap 0 MHz at every corner, least overlap 63.71% (band 2, slow_hot) |
| `make model-lockrange` | the model's lock range of the single loop against the aggressor's level, tt | 2.71 to 43.29 MHz from 25 to 400 mV, 108 MHz/V |
| `make flow` | the counter's flow and timing, as the flow bench, in build/flow | as the flow rows |

## Ports

| port | dir | function |
|---|---|---|
| VDD, VSS | supply | core, buffer, pre-amp, divider, bias; 1.08 to 1.32 V |
| VDDD | supply | converter and counter; same range |
| IBIAS | in | 20 uA drawn out of the pin by the chip's bias generator |
| VTUNE | in | varactor control, 0.2 to 1.0 V |
| BANK[5:0] | in | bank code, CMOS levels |
| BAND | in | band select, CMOS level; low for 5.15 to 5.35 GHz, the band of every figure here; high selects the second band |
| TRIM[3:0] | in | header trim, 8 is nominal |
| TEST_EN | in | powers the divider, converter and counter |
| LO_P, LO_N | out | to the mixer, 80 fF per side |
| AGGP, AGGN | model | the aggressor coil's port in the coil model (benches only) |
| REF_CLK, RST_N, START | in | bench clock, reset, start a count |
| WINDOW[11:0] | in | gate length in REF_CLK periods |
| COUNT_MIN[19:0], COUNT_MAX[19:0] | in | pass limits |
| COUNT[19:0], DONE, PASS | out | result |

One count is 8 f_REF / WINDOW of carrier, so WINDOW = 4095 at 50 MHz
resolves 98 kHz.

## Layout of the repository

| folder | what it holds |
|---|---|
| cells/ | one SPICE subcircuit a block; `vco_bank.spice` is typed out by `gen_bank.py` |
| layout/ | the core's klayout.db scripts, our own extraction netlist, the kit-rule measures and the budget print |
| rtl/ | the test-mode counter |
| model/ | the phase-domain Verilog-A model |
| flow/ | the counter's OpenROAD flow settings, constraints and timing script |
| benches/ | ngspice decks, their Python post-processing, the command benches (power, lockrange, counter) and the counter's SystemVerilog testbench |
| measure/ | frequency, envelope, spur, beat, tank and coverage measurements, with tests in tests/ |
| signoff/ | the locked limits (`kultank.limits.toml` and `core.limits.toml`, a copy of the lock), the two configurations and the pending list |
| records/ | the configuration of the runs outside CI, with the crossing corners, and the scripts that compare and plot them |
| tests/ | Python tests, and in tests/cases their inputs and the planted faults |
| doc/ | datasheet, design notes, the design review table and the generated plots |

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). It runs every bench at the corners of the locked limits and
judges each figure. Only a run whose last line is SIGNOFF PASS is signed off.
While rows stand in `signoff/pending`, a run ends SIGNOFF OPEN.

There are two configurations. signoff/core.toml judges the drawn core alone:
DRC, LVS, the extraction and the startup_core row on the extracted core, and
a planted layout fault (tests/cases/faults/ring_on_vdd.patch, the ring of
substrate ties stacked to the VDD straps) that LVS must catch.
signoff/kultank.toml runs every row of the specification with the extracted
core and the other blocks as schematics, the model, the counter's bench and
its flow, and three planted faults: a circuit fault that the startup row
must catch (vbp_diode_area.patch, a VBP diode that slows the start), a
circuit fault that the model's coverage row must catch
(clover_lobe_unit.patch, one clover lobe typed in pH), and a logic fault
that the counter bench must catch (pass_ignores_saturation.patch, PASS
judged without the saturation flag). `make signoff` runs both
configurations side by side.

signoff/pending also holds rows of our own for the plan's budgets that the
design misses (start-up gain, bank unit loss, bias and pre-amp current,
carry steps, the bank's dummy ring, the tank lines, CI time) and for the LO
detector's misses at slow_hot and two crossings, each with its figure. They
do not change the verdict.

## Use

Two commands do the set-up and the work on a fresh machine with the tools
above on PATH (ngspice 45, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the
flow scripts in FLOW_HOME, Magic, Netgen, KLayout, signoff and the IHP kit
under PDK_ROOT):

```
make whole    # draws and extracts the core, then the whole circuit at tt, code 32
make test     # Python tests, kit rules, extraction, then signoff run on each configuration
```

`make test` is what CI runs (`.ci/run`, which also installs make, rsync and
git and the Python package with its test extra). The last full run here
(run E) took 7397 s on 8 cores against the plan's 30 minutes (design notes,
CI time). The records run with `make records`, and
the datasheet's plots with `pip install -e ".[plot]"` and `make plots` after
a sign-off run and `make model-lockrange`.
