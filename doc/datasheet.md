# kultank datasheet

kultank is a 5.15 to 5.35 GHz LC VCO hard macro on IHP SG13G2 for the local
oscillator of a 5 GHz WLAN radio whose power amplifier shares the die. The
tank coil is a four-leaf clover. The amplifier's field induces opposite
voltages in neighbouring lobes, so the pulling spur sits about 40 dB below
that of a plain loop of the same inductance, Q and coupling. A 6-bit bank of
MIM capacitors sets the band and an accumulation-MOS varactor tunes within a
code. A resistively loaded buffer drives the mixer, and a CML divide-by-8
with a frequency counter lets a tester check band and trim on the production
line.

The macro runs from one 1.08 to 1.32 V supply (VDD) and a logic supply
(VDDD) of the same range, over -40 to 85 C, on sg13_lv transistors, with the
kit's sg13_hv_svaricap as the varactor. The oscillator core is a drawn cell
of 120.00 x 117.72 um. The coil is a lumped model here and is placed by the
integrator beside the core's top edge.

## Block diagram

```
        VDD                                                          VDDD
         |                                                             |
  IBIAS-[bias]--vbp--[header, TRIM[3:0]]                               |
         |  \--vgp      | vtop                                         |
         |    \-------[PMOS pair, gates AC coupled]                    |
         |  TANKP=======[NMOS pair, DC coupled   ]=====TANKN --[clover coil]
         |              [varactors]<-- VTUNE                           |
         |              [bank 6 bit]<-- BANK[5:0]                      |
         |              ||                                             |
         +--[LO buffer, AC coupled]==LO_P/LO_N --> mixer, 80 fF per side
         |              ||                                             |
         +--[pre-amp]==[div8: three CML /2, TEST_EN]==[cml2cmos]--clk_div--[freq_counter]
                                                 REF_CLK, RST_N, START, WINDOW,
                                                 COUNT_MIN/MAX -> COUNT, DONE, PASS
```

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | core, buffer, pre-amp, divider, bias; 1.08 to 1.32 V |
| VDDD | supply | level converter and counter; 1.08 to 1.32 V |
| IBIAS | in | 20 uA drawn out of the pin by the chip's bias generator |
| VTUNE | in | varactor control, 0.2 to 1.0 V |
| BANK[5:0] | in | bank code, CMOS levels; a higher code is a lower carrier |
| BAND | in | band select, CMOS level; low for 5.15 to 5.35 GHz, the band of every figure here; high selects the second band |
| TRIM[3:0] | in | core current, 8 slices always on plus TRIM; 8 is nominal |
| TEST_EN | in | powers the divider, converter and counter |
| LO_P, LO_N | out | differential LO to the mixer, 80 fF per side |
| TANKP, TANKN | coil | coil ports on TopMetal2 at the core's top edge |
| REF_CLK, RST_N, START | in | tester clock, asynchronous reset (low), start a count (rising edge) |
| WINDOW[11:0] | in | gate length in REF_CLK periods |
| COUNT_MIN[19:0], COUNT_MAX[19:0] | in | pass limits, inclusive |
| COUNT[19:0], DONE, PASS | out | result |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD, VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| IBIAS | | 20 | | uA |
| VTUNE | 0.2 | | 1.0 | V |
| LO load, each side | | 80 | | fF |
| REF_CLK | | 50 or 100 | 100 | MHz |

## Electrical characteristics

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C), slow_hot (ss,
1.08 V, 85 C) and fast (ff, 1.32 V, 85 C), with the resistors and capacitors
at their worst case at the slow corners and best case at fast. Mismatch is
8 fixed-seed samples at tt. Minimum and maximum are over the corners that
the row was run at, and typical is tt.

The source column says what was simulated. "Extracted" means the drawn core
from our own extraction of its layout (capacitance only), with the coil as
its lumped model and the other blocks as schematics with estimated wire
loads. "Model" is the Verilog-A phase-domain model with its parameters from
block runs at the same corner. "RTL" and "routed" are the counter's
SystemVerilog and its routed netlist.

The figures come from these runs:

| run | what was run |
|---|---|
| A | `.ci/run` on a clean clone of commit 00cebcb, 2026-12-25, before the core was redrawn; only the lock-range curve below is from it |
| B | `make model-lockrange` and `make model-tuning` on commit 376da62, records of the model outside CI |
| C | `.ci/run` on a clean clone of commit 302576c, 2026-12-26: the whole circuit at code 32 and at band 1's top at the four corners, at a 2 ps step and starting from tank noise. The run was stopped after 98 minutes without a verdict (design notes, CI time). |
| D | `signoff sim` on commit 3bde809, 2026-12-27: power, the buffer at slow_hot, the dead core, startup_core, and the whole circuit at slow and slow_hot; no figure here is from it now |
| E | `.ci/run` on a clean clone of commit fd67f36, 2026-12-27, with an empty HOME. `signoff run signoff/kultank.toml` and `signoff run signoff/core.toml` both ended SIGNOFF PASS, with every row met and every planted fault caught. It took 7397 s, over CI's 7200 s, and later commits cut the cost without changing the circuit (design notes, CI time). |

### Oscillator

| parameter | conditions | min | typ | max | unit | source, run |
|---|---|---|---|---|---|---|
| carrier | code 32, VTUNE 0.6 V, 3 ps step | 5.155 (slow_hot) | 5.221 | 5.260 (fast) | GHz | extracted, E (whole) |
| band of all codes | VTUNE 0.2 to 1.0 V | 4.754 (slow_hot) | 4.864 to 5.655 | 5.663 (fast) | GHz | extracted, E (coverage) |
| gap in 5.10 to 5.40 GHz | every code and VTUNE | | 0 | 0 | MHz | extracted, E (corners and mismatch) |
| overlap of neighbouring codes | share of the wider range | 61.96 (slow_hot, codes 15-16) | 67.55 | 72.20 (fast) | % | extracted, E |
| overlap of neighbouring codes, mismatch | 8 samples at tt | 65.30 (sample 8, codes 31-32) | | 68.45 | % | extracted, E |
| tuning of code 32 | VTUNE 0.2 to 1.0 V | 35.2 (slow_hot) | 37.5 | 39.3 (fast) | MHz | extracted, E (coverage) |
| start-up to 90% of final swing | 1 ns supply ramp, code 32, VTUNE 0.6 V, TRIM 7 | | | 14.485 (slow) | ns | extracted, E (startup, startup_core) |
| swing after a TRIM step 7 to 8 | least envelope, share of the level before | 91.45 (slow) | | | % | extracted, E (startup) |
| phase noise at 1 MHz, estimate | Leeson from tank Q and .noise | | -109.4 | | dBc/Hz | extracted, E (phasenoise) |

The tank swings about 1.8 Vpp differential at slow. The phase noise is an
estimate by Leeson's formula, since ngspice has no periodic noise analysis and
its devices are silent in transient.

The coverage and buffer carriers are read from transients at a 2 ps step. A
scratch coverage run at tt with a 3 ps step read every code 7 to 10 MHz below
the 2 ps run, so these figures may sit a few MHz below the converged
carrier. The whole circuit at code 32 runs at 3 ps and reads about 10 MHz
below the 2 ps runs (5.221 against 5.231 GHz at tt in run C). The band's
margin to 5.10 and 5.40 GHz is over 250 MHz. The pulling and lockrange
benches integrate at 10 ps by the trapezoidal rule to afford their long
runs, and read their carriers about 35 MHz lower. Each places its tones from
its own carrier, so the 20 MHz offsets hold.

### LO output

| parameter | conditions | min | typ | max | unit | source, run |
|---|---|---|---|---|---|---|
| LO swing, differential | 80 fF a side, codes 0 and 63 at the control's ends, test path on and off | 481.9 (slow_hot) | 633.4 | 660.1 (fast) | mVpp | extracted, E (buffer) |
| LO swing, whole circuit | test path on, code 32, 0.6 V | 528.0 (slow_hot) | 681.0 | 751.1 (fast) | mVpp | extracted, E (whole) |
| carrier shift when TEST_EN toggles | codes 0 and 63 | | 0.088 | 0.369 (slow_hot) | MHz | extracted, E (buffer) |

### Pulling

The aggressor is the amplifier's 1 nH coil driven through 50 ohm at 0.1 V,
20 MHz above each VCO's own free-running carrier.

| parameter | conditions | min | typ | max | unit | source, run |
|---|---|---|---|---|---|---|
| spur rejection, clover against loop | tone 20 MHz above the carrier | 39.84 | | | dB | extracted, E (pulling) |
| spur, clover | | | -48.42 | | dBc | extracted, E (pulling) |
| spur, single loop | | | -8.58 | | dBc | extracted, E (pulling) |
| beat, single loop | loop pulled, not locked | 15.927 | | | MHz | extracted, E (pulling) |
| lock range, single loop | two tones, 20 MHz above and below | | 11.45 | | MHz | extracted, E (lockrange) |
| lock range, single loop | the same two tones | | 11.01 | | MHz | model, E (lockrange) |
| model against transistors | lock range | | | 3.86 | % | E (lockrange) |

### Power

| parameter | conditions | min | typ | max | unit | source, run |
|---|---|---|---|---|---|---|
| total | test path on, tt | | 8.944 | | mW | extracted, E (power) |
| VDD | core, buffer, pre-amp, divider, bias | | 7.628 | | mW | extracted, E (power) |
| VDDD, converter | | | 0.245 | | mW | schematic, E (power) |
| VDDD, counter | 568 synthesised cells as transistors, clk_div at the carrier / 8 | | 1.071 | | mW | gate netlist, E (power) |

### Test mode

| parameter | conditions | min | typ | max | unit | source, run |
|---|---|---|---|---|---|---|
| count against the carrier | whole circuit, code 32, VTUNE 0.6 V, REF_CLK 100 MHz, WINDOW 10 | 0.441 (slow_hot) | 0.737 | 0.747 (fast) | counts | extracted, E (whole) |
| count against the carrier | the same at band 1's highest carrier, code 0, VTUNE 1.0 V | | | 0.914 (slow_hot) | counts | extracted, E (whole) |
| count against the carrier | the same, tt, slow and fast | 0.031 (tt) | 0.031 | 0.136 (slow) | counts | extracted, C (whole) |
| count against the carrier | logic bench | | | 0.9 | counts | RTL, E (counter) |
| logic bench failures | | | | 0 of 47 cases | | RTL, E (counter) |
| unknown outputs after reset | Icarus, every flop unknown at start | | | 0 | | RTL, E (counter) |
| dead core | tank shorted, after a full START | | COUNT 0, PASS 0 | | | extracted, E (deadcore) |
| worst slack | slow Liberty, 5% derate | 0.1048 | | | ns | routed, E (flow) |
| worst slack | fast Liberty, 5% derate | 0.1103 | | | ns | routed, E (flow) |
| route violations | | | | 0 | | routed, E (flow) |

The whole bench starts the core with a kick across the tank. CI runs band
1's top at slow_hot, where the first divider stage is slowest: COUNT 70
against 70.914, so the error of 0.914 is the rounding of a correct count.
Run C took the other corners from tank noise. Each count is the exact count
rounded, as the test mode below explains.

## Model

model/vco_phase.va is a phase-domain model of the VCO in Verilog-A. Its
free-running frequency is 1 / (2 pi sqrt(L C)), where C is a fixed part,
the bank's six bit steps and the varactor as a quadratic in VTUNE about
0.6 V. The aggressor coil is a port of the model, and the current it injects
across the tank is (M / L) I_agg. The phase obeys Adler's equation, so the
model pulls by (f0 / 2Q) (I_inj / I_osc) sin of the phase difference, with
I_osc = A / Rp. The lockrange bench sets every parameter from block runs at
the same corner: a transient of the core with the clover at code 32 and
VTUNE 0.6, 0.2 and 1.0 V gives the tuning and the amplitude A, an .ac of
the passive tank at codes 0, 1, 2, 4, 8, 16 and 32 gives the bit steps, C
and Q, and an .ac of each coil gives L and its mutual inductance M to the
aggressor.

| parameter at tt (run E) | value |
|---|---|
| L | 2.998 nH |
| C_fixed, and the band capacitor with BAND low | 234.4 fF, 31.8 fF |
| bit steps 0 to 5 | 1.418, 2.831, 5.657, 11.30, 22.62, 45.23 fF |
| varactor about 0.6 V | -5.65 fF/V, -1.63 fF/V^2 |
| Q, Rp | 6.74, 661 ohm |
| A (peak, differential), I_osc | 0.897 V, 1.36 mA |
| M to the aggressor, single loop and clover | 69.3 pH, 0.87 pH |

The model's lock range is compared with the transistors' on the single
loop, where the lock range is large enough to read. Two transistor runs
drive the loop VCO with a tone 20 MHz above and 20 MHz below its carrier,
and the two beats give both the carrier and the lock range, so a carrier
that creeps between runs does not enter the comparison. At tt the beats are
15.77 and -17.01 MHz, the solved carrier 5.1988 GHz, and the lock range
11.45 MHz on transistors against 11.01 MHz from the model, 3.86% apart
(run E; the limit is 20%).

The model's own tuning over all 64 codes (run E at tt, and run B, on the
core before its redraw, at the other corners) covers 5.10 to 5.40 GHz
without a gap at every corner:

| corner | codes reach | least overlap |
|---|---|---|
| tt | 4.863 to 5.660 GHz | 68.38% (codes 0-1) |
| slow | 4.780 to 5.643 GHz | 64.04% (codes 0-1) |
| slow_hot | 4.779 to 5.638 GHz | 63.38% (codes 0-1) |
| fast | 4.935 to 5.656 GHz | 72.34% (codes 0-1) |

The model builds every code from the six bit steps of the passive tank, so
its carries are exactly binary in capacitance. Its least overlap falls at
codes 0-1, while the transistors' falls at the carries 15-16 or 31-32, where
the drawn bank departs from binary.

## Curves

![tuning](tuning.png)

Each code's range over VTUNE at the four corners in both bands (run E,
coverage bench). The codes that the bench does not read come from its fit of
the bits. The full sweep of all 64 codes, a record outside CI, agrees within 1 MHz.

![startup](startup.png)

The tank's envelope at slow from a supply ramp of 1 ns (run E, startup
bench). The dip at 80 ns is the TRIM step from 7 to 8.

![pulling](pulling.png)

The LO spectra of the clover and the single loop, each with the aggressor
tone 20 MHz above its own carrier (run E, pulling bench, 400 ns record, so
the bins are 2.5 MHz apart).

![lockrange](lockrange.png)

The single loop's lock range against the aggressor's source level, from the
model with its tt parameters (run B), and the transistors' at the benches'
0.1 V (run A). Adler's lock range is linear in the injected current, so the
model gives a straight line by construction, and only the point at 0.1 V is
compared with the transistors.

![layout](vco_core.png)

The drawn core, TANKP on the left and TANKN on the right, coil ports at the
top edge. From the top: the pairs, the fixed capacitors and the varactor,
the 8 x 8 bank, and the header.

## Test mode

The counter counts rising edges of clk_div, the carrier divided by 8, while
a gate WINDOW periods of REF_CLK long is open. A tester powers the test path
with TEST_EN, holds RST_N low for a few REF_CLK periods and releases it, sets
WINDOW, COUNT_MIN and COUNT_MAX, and raises START. About WINDOW + 9 REF_CLK
periods later DONE rises, with COUNT and PASS valid until the next START.
PASS needs the count to lie within the limits, the gate to have reached the
divider and come back, and the count not to have saturated. A dead
oscillator returns COUNT = 0 and PASS = 0, also after a good count.

One count is 8 f_REF / WINDOW of carrier. For example, with REF_CLK at
50 MHz and WINDOW = 4095 the gate lasts 81.9 us and one count is 97.7 kHz.
The band's edges then read:

| carrier | COUNT |
|---|---|
| 5.15 GHz | 52723.1 |
| 5.25 GHz | 53746.9 |
| 5.35 GHz | 54770.6 |

A count reads its exact value rounded up or down, since the gate's phase
against clk_div is random. COUNT_MIN = 52723 and COUNT_MAX = 54771 therefore
pass every carrier from 5.15 to 5.35 GHz and fail every carrier more than
one count outside. The counter bench runs this case with carriers 1.5 counts
inside and outside each edge (run E). At REF_CLK = 100 MHz and the same window a count is 195 kHz.

To trim, a tester steps TRIM and BANK and reads each count. A code's range
over VTUNE is about 37 MHz at tt, about 380 counts at the window above.

## Open items

Every row of the specification and every row of the project's own was met
in run E. These items of the plan's budgets and of the drawing stay open, each
with its best figure. None changes a row of the specification. Band 2 (BAND
high) appears here only in the tuning curves; its rows are in the README
and its open items in signoff/pending.

| item | plan | best figure |
|---|---|---|
| pair start-up gain, code 0, slow_hot | 2.5 | 2.19 on the extracted core (records); startup_core holds at 14.485 ns (E) |
| bank unit loss | 1 uS | 1.7 uS on at tt, 2.9 uS at slow_hot, 3.1 uS for an off unit's pull |
| bias current | 0.2 mA | about 0.4 mA |
| pre-amp current | 0.3 mA | 0.594 mA at tt (scratch run), the first divider stage's clock at band 1's top |
| extracted carry steps against the mean step | within 0.5% | 0.9929 (7 to 8) and 1.0064 (15 to 16) |
| tank wiring, differential | 20 fF | 40.4 fF; sides differ by 4.8 fF |
| band switch | Q of the bank unit, 47 at tt | Q about 22 at tt and 14.5 at slow_hot |
| bank dummy ring | a ring of dummy units | none, and the 64th site is empty |
| tank lines | no loop | the two TopMetal lines form an open loop down the bank whose coupling to the amplifier is not modelled |
| LO detector at slow_hot and at two crossings | clk_div either the LO / 8 or static | 1 stray step at slow_hot and 1 at ss with fast passives; no release below 433 mVpp at ff with slow passives (records) |
| CI time | 30 minutes | 7397 s on 8 cores in run E; about 110 minutes estimated for the final commit (design notes, CI time) |

The LO detector items concern the test mode only. They lie at LO swings
from 155 to 433 mVpp, below the 481.9 mVpp of a running core (E), where
clk_div can be neither static nor the LO / 8. A dead core leaves clk_div
static. In band 1 the whole circuit counts within one count of its carrier
at code 32 and VTUNE 0.6 V (run E) and at band 1's highest carrier, code 0
and VTUNE 1.0 V, at every corner (slow_hot in run E, the others in run C)
and at the three crossings (records in the design notes).
