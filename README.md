# kultank

kultank is a 5.15 to 5.35 GHz LC VCO hard macro on IHP SG13G2, the local
oscillator of a 5 GHz WLAN radio whose power amplifier shares the die. It
runs from one 1.08 to 1.32 V supply over -40 to 85 C on sg13_lv devices. The
tank coil is a four-leaf clover, so the amplifier's field induces opposite
voltages in neighbouring lobes and the pulling spur sits well below that of a
plain loop. A CML divide-by-8 and a SystemVerilog counter let a tester check
band and trim.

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
varactor, fixed capacitors and bank) is drawn and extracted. The Verilog-A
model, the logic bench around it and the counter's OpenROAD flow are not built
yet. What is not met or not built stands in `signoff/pending`.

## Results

@@RESULTS@@

## Drawn core

![vco_core](doc/vco_core.png)

The core is 120.00 x 117.72 um with TANKP and TANKN on TopMetal2 at the top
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
| area | 120 x 120 um | 120.00 x 117.72 um |
| tank wiring, differential | 20 fF | 50.9 fF, taken off the fixed capacitor |
| tank wiring, a side to ground with twice the cross term | 40 fF | 99.0 fF (TANKP), 104.7 fF (TANKN) |
| bank step | 1.75 fF | 1.413 fF (schematic 1.598 fF) |
| carry steps against the mean step | within 0.5% | 0.9930 (7 to 8) to 1.0065 (15 to 16) |

The fixed capacitor is sized on the extracted core, so the schematic core
alone runs about 15% high in frequency and is not a model of the band.

## Records

These make targets run outside CI and leave their logs in build/records. The
design notes give every figure. The last runs, on the extracted core of this
commit's layout, read:

| target | what it runs | result |
|---|---|---|
| `make coverage-mismatch` | coverage with 8 mismatch samples at slow_hot | gap 0 MHz, least overlap 59.42% |
| `make fullsweep` | all 64 codes at both control ends, each read after it has settled, at tt, slow_hot and fast, compared with the coverage bench | gap 0 MHz, least overlap 61.90% (slow_hot), within 1 MHz of the coverage bench |
| `make lateread` | 31 to 32 and 32 to 31 at slow_hot, read at the coverage bench's window and 300 ns later | largest shift -0.76 MHz |
| `make sizing` | start-up gain at code 0, VTUNE 1.0 V | 2.36 at slow_hot, 3.11 to 3.85 elsewhere |
| `make detector` | LO swing stepped through 150 to 450 mVpp and back, at tt, slow, slow_hot and fast | no stray step at tt, slow and fast; 2 at slow_hot, at the release and hold (pending) |
| `make crossings` | each block's shortest bench at slow and cold, fast and hot at 1.08 V, and the passives opposite the transistors | core rows hold at every crossing (least overlap 64.16%, least swing 511.4 mVpp, slowest t90 13.61 ns); the detector misses at slow_hot, slow_fast_rc and fast_slow_rc (pending) |
| `make budget` | area, tank wiring and carry steps from the extraction | the table above |

## Ports

| port | dir | function |
|---|---|---|
| VDD, VSS | supply | core, buffer, pre-amp, divider, bias; 1.08 to 1.32 V |
| VDDD | supply | converter and counter; same range |
| IBIAS | in | 20 uA drawn out of the pin by the chip's bias generator |
| VTUNE | in | varactor control, 0.2 to 1.0 V |
| BANK[5:0] | in | bank code, CMOS levels |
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
| benches/ | ngspice decks, their Python post-processing, and the power command bench |
| measure/ | frequency, envelope, spur and coverage measurements, with tests in tests/ |
| signoff/ | the locked limits (`kultank.limits.toml` and `core.limits.toml`, a copy of the lock), the two configurations and the pending list |
| records/ | the configuration of the runs outside CI, with the crossing corners, and the scripts that compare and plot them |
| tests/ | Python tests, the counter's Icarus bench, and in tests/cases the planted faults |
| doc/ | design notes, the design review table and the generated plots |

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). It runs every bench at the corners of the locked limits and
judges each figure. Only a run whose last line is SIGNOFF PASS is signed off.
While rows stand in `signoff/pending`, a run ends SIGNOFF OPEN.

There are two configurations. signoff/core.toml judges the drawn core alone:
DRC, LVS, the extraction and the startup_core row on the extracted core, and
a planted layout fault (tests/cases/faults/ring_on_vdd.patch, the ring of
substrate ties stacked to the VDD straps) that LVS must catch. signoff/kultank.toml runs every row of
the specification with the extracted core and the other blocks as
schematics, and a planted circuit fault (vbp_diode_area.patch, a VBP diode
that slows the start) that the startup row must catch. `make signoff` runs
both side by side.

signoff/pending also holds rows of our own for the plan's budgets that the
design misses (start-up gain, bank unit loss, bias and pre-amp current,
carry steps, the bank's dummy ring, the tank lines), each with its figure.
They do not change the verdict.

## Use

Two commands do the set-up and the work on a fresh machine with the tools
above on PATH (ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, KLayout,
signoff and the IHP kit under PDK_ROOT):

```
make whole    # draws and extracts the core, then runs the whole circuit at tt from a supply ramp
make test     # Python tests, the counter's Icarus run, kit rules, extraction, then signoff run on each configuration
```

`make test` is what CI runs (`.ci/run`, which also installs make, rsync and git
and the Python package with its test extra). @@CITIME@@ The records need
`make records`, and the tuning plot `pip install -e ".[plot]"` and
`make plot-tuning` after a sign-off run.
