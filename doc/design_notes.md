# Design notes

Each entry is a design failure met while kultank was built, with its cause
and the fix. Figures name the run that made them. Scratch runs were plain
ngspice decks, or the project's benches on a scratch copy of the project, run
through `signoff sim`. The sections up to "Budgets of the first cut" are from
the first cut, whose figures are all from the schematic. From "Corners and
the review's repairs" on, each figure says whether it is from the schematic
or from the extracted core, and the section on the model says which of its
figures come from the model.

## Core and tank

**Pair sizing run (code 0, VTUNE 1.0 V, TRIM 8).** The pair's small-signal
admittance, with the real header and bias, was compared with the rest of the
tank at the frequency where the tank's susceptance crosses zero. It was a
scratch script of .op and .ac runs, run once for each corner.

| corner | header headroom | core current | gm N / P (mS) | pair C, differential | start-up gain |
|---|---|---|---|---|---|
| slow | 0.184 V | 1.03 mA | 6.64 / 3.23 | 79.3 fF | 4.74 |
| slow_hot | 0.190 V | 1.09 mA | 5.97 / 2.89 | 76.6 fF | 2.64 |
| tt | 0.261 V | 1.285 mA | 7.07 / 3.64 | 78.5 fF | 4.08 |
| fast | 0.298 V | 1.47 mA | 7.26 / 4.08 | 77.9 fF | 3.71 |

The start-up gain of 2.64 at slow_hot meets the 2.5 of the plan with 79 fF of
pair capacitance, inside the 0.08 pF budget. The NMOS is 38u/0.13u in 10
fingers and the PMOS 20u/0.13u in 8, with 96 fF of cap_cmim coupling and
24 kohm of rhigh gate bias (4.3 ns at slow). The tank at code 0 and tt then
holds, in pF differential: pair 0.0785, buffer and pre-amp 0.0087, coil ports
and joints 0.0125, wires 0.025, varactor at 1.0 V 0.0114, bank off
(63 x 0.664 fF) 0.0418, fixed cap_cmim 0.0692, in all 0.247 pF. In transient
the core runs about 9 fF heavier than this small-signal sum.

**Header starved at slow.** The slices came out of saturation with 0.11 V of
headroom and the core drew only 0.97 mA, because the narrow VGP replica does
not track the wide pair. The rppd drop above the replica was raised and the
VBP diode made two slices wide, giving 0.18 V at slow and 1.28 mA at tt.

**Late start-up.** The core started only after about 9 ns at tt, because VBP
waited on VBN, which 40 uA charges into about 0.8 pF of tail gates. VBP and
VGP now come from their own 20 uA NMOS reference.

**The 8x mirror gave 197 uA.** The diode's fingers were 2u against the
mirror's 4u. Equal 2u fingers give 177 uA, the rest being channel-length
modulation.

**The bank switched 2 to 3 ns late.** One minimum inverter had to move the
bottom-plate charge of all 32 units of bit 5. The bit drivers now scale with
their weight.

**Off capacitance drifted after a carry step.** After the 31 to 32 step at
slow_hot the off plates settled over about 8 ns and moved the carrier 20 MHz,
which cut the overlap to 25.9%. Long-channel pulls charge the off plates only
in weak inversion. Pulls of 0.15u/0.13u settle in about 1.4 ns and bring the
overlap to 41%. Their off-state loss is still about 0.002 uS, because they
conduct only at the troughs of the swing. This departs from the long-channel
pull of the plan on purpose.

**Start-up gain fell to 2.49 at slow_hot** after the bias fixes. The NMOS was
widened from 36u to 38u, for 2.54, with the pair capacitance at or below
79.3 fF.

**Coverage run cost.** The seeded noise source across the tank sets a
breakpoint at each of its samples and added half to the run's cost. The
coverage bench starts the core with a 100 ps current kick instead. The
startup bench keeps the noise source, because its figure depends on it.

**Tank Q read 14 in the phase-noise bench** with IBIAS at zero, because the
header still conducted below threshold. The pair is now scaled away by `mult`
for the Q measurement.

**Budgets missed by the first cut.** The bias block draws 0.275 mA against
0.2 mA (IBIAS 20 uA, reference 20 uA, VBP 177 uA, VBN 41 uA, VGP 17 uA). The
VBN fix under the buffer below raised it to about 0.4 mA. An on
bank unit loses 1.7 uS at tt and 2.9 uS at slow_hot against 1 uS. The core
draws 1.0 to 1.1 mA at the slow corners against 1.3 mA at tt.

## Buffer, test path and bias

**The LO kept growing for 20 ns after start-up.** The buffer bench at tt saw
the LO swing rise from 250 to 570 mVpp between 10 and 25 ns. VBN came from a
4u diode at 40 uA, and it drives about 2 pF of tail gates (buffer, pre-amp,
divider and converter), which took about 6 ns a time constant. The VBN diode
now carries 160 uA at the same current density (16u/0.5u), and the LO settles
within 2 ns of the core. This adds 0.12 mA to the bias block, which now draws
about 0.4 mA against its 0.2 mA budget. The total stays far inside 16 mW.

**TEST_EN seemed to move the carrier by 9 MHz.** The first buffer bench turned
TEST_EN off in the middle of one run. At code 0 the carrier still rises by
about 0.5 MHz a nanosecond 20 ns after start-up, while the off bank plates
settle, so the two windows read different carriers. Each mode now has its own
run over the same window, and the shift reads 0.141 MHz at tt in the full
run of 2026-12-25. Turning the
divider off also kicks VBN through the tails' drain capacitance and dips the
LO by about 15% for 5 ns, which a static test mode does not mind.

**The buffer bench missed code 63 at slow_hot.** Its runs were first 26 ns
long and read the swing over their last 8 ns, but at code 63 and slow_hot the
core starts only about 24 ns after the supply ramp. The runs are now 38 ns and
are read from 28 to 38 ns. Four such runs cost 6 to 8 CPU minutes a corner,
so the bench has a 20-minute limit, against the plan's 2 minutes a corner.

**The whole run reported PASS = 0 at 5.22 GHz.** Its COUNT_MIN and COUNT_MAX
had been typed as 644 and 668, the counts of a 1 us gate. A 100 ns gate gives
64.4 to 66.9 counts over the band, so the limits are now 64 and 67.

## Divider sensitivity and the dead core

**First stage at 6.0 GHz.** A scratch deck drove the real bias, LO buffer
(with the mixer's 80 fF a side), pre-amp, div8 and cml2cmos from a 6.0 GHz
differential sine through 325 ohm a side at the tank pins, TEST_EN high, for
90 ns. The amplitude was stepped down until clk_div was no longer a clean
750 MHz over 60 to 90 ns. One seed, no mismatch.

| corner | LO at the normal tank swing | least LO that divides | margin |
|---|---|---|---|
| tt | 664 mVpp | 224 mVpp | 9.4 dB |
| fast | 679 mVpp | 304 mVpp | 7.0 dB |
| slow_hot | 624 mVpp | 342 mVpp | 5.2 dB |

The slow corner was not run. With the detector's offset shorted in a scratch
copy of the pre-amp, the latches alone divide down to 250 mVpp at fast and
below 126 mVpp at slow_hot, so the detector costs 50 to 200 mV of
sensitivity.

**The divider ran free without an LO.** With the tank pins held at 0.6 V and
the detector's offset shorted, the first /2 stage rang as a ring oscillator
at every corner tried (3.11 GHz at tt, 3.50 at fast, 2.79 at slow and 2.89 at
slow_hot), so clk_div ran at 700 to 875 MHz and the counter would have seen a
count. With the real pre-amp clk_div stayed static at tt, fast and slow,
with 0.35 to 0.37 V held across the first latch's clock. The same runs with a
normal 5.25 GHz drive divided cleanly at fast and slow.

**The detector switches gradually.** Between about 220 and 330 mVpp of LO
the offset is only partly applied, and the first stage neither follows the
LO nor stops. clk_div then free-runs at 630 to 820 MHz, and at slow_hot with
280 mVpp it read 666 MHz, which is inside the band at /8. This needs a tank
swing near a third of normal, which no corner of the first cut reaches, but
a weak core could report an in-band count there. At slow_hot the offset is
below 10 mV by 44 ns after the supply ramp, before the whole bench's gate
opens at 71 ns.

## Kit and simulator

**Varactor NaN above about 50 C.** The well diode of sg13_hv_svaricap has
vj = 0.1 V, which its temperature model takes below zero, so .noise gives NaN
and a transient stops at its first step at slow_hot and fast. Every deck that
holds the core sets `altermod` of that diode to tlevc = 1 before its analysis.
The diode loads only VTUNE, so the tank is unchanged.

**The aggressor coil floats.** With AGGP and AGGN both at ground, or both
open, the operating point is singular. Benches terminate AGGP in 50 ohm, the
amplifier's source.

**.noise with .save** saves nothing unless `save all` comes first.

## Pulling bench

**The free-running carrier read 8 and 14 GHz.** The first measure of the
carrier counted rising crossings from time zero, so it timed the noise of the
tank before start-up. The measure then started 15 ns into the run.

**The free-running carrier crept.** The off bank plates creep up in weak
inversion after start-up and lift the carrier by about 5 MHz over the first
50 ns, so a tone placed from an early reading sat closer than 20 MHz. The
free run now lasts 50 ns and times 50 periods from 35 ns.

**The first pulling run did not finish in 30 minutes.** With both VCOs and a
noise source across each tank, the 360 ns run was cut by signoff's time-out.
The noise source became one 100 ps kick, and the bench runs at the ngspice
default reltol of 1e-3, which in a 25 ns run of one VCO halved the Newton
iterations and moved the carrier by 0.002%.

**The loop locked.** At 0.5 V of aggressor source the single loop locked to
its tone (beat 0), so the single_loop_unlocked row failed and the spur figure
measured a locked carrier. The clover's spur was -34 dBc, which puts the
loop's lock range near 50 MHz at that level. The source is now 0.1 V. The
pulling run at tt of this commit then reads a beat of 15.25 MHz for the loop
and 18.79 MHz for the clover, so the loop's lock range is 12.9 MHz.

**The spur measure refused the record.** A 300 ns record has 3.3 MHz bins, and
a pulled carrier beats less than 20 MHz from its tone, inside the measure's
guard of two line widths. The tone run is now 440 ns and is read from 40 ns,
a 400 ns record with 2.5 MHz bins, so the loop's 15 MHz beat is 6.1 bins
out against a guard of 4. Each line is summed over 2 bins a side, which holds 99.2%
of a Blackman-Harris line. The carrier's skirt more than 4.7 bins out lies
below -89 dB, so it cannot fill the sideband.

## Budgets of the first cut

CPU minutes of each bench in the full `signoff run signoff/kultank.toml` of
2026-12-25, from the times of its run folders, against the plan's bench table.
A single pulling run at tt shared the 8 cores for the first 20 minutes, so
the later runs ran on about 8/9 of a core each. The whole run used 146 CPU
minutes and 30 minutes of wall time.

| bench | runs | CPU minutes | plan |
|---|---|---|---|
| coverage | 4 corners + 8 samples | 56 (4.5 to 6.1 a run) | 48 |
| startup | slow | 2.1 | 2 |
| buffer | 4 corners | 28 (6.4 to 8.4 a run) | 8 |
| pulling | tt | 20.9 | 14 |
| power | tt, two runs | 6.4 | 6 |
| whole | 4 corners | 40 (9.1 to 12.0 a run) | 32 |
| deadcore | tt | 6.5 | not in the plan |
| phasenoise | tt | 0.5 | 1 |

Buffer, pulling and whole are over the plan: the buffer's runs are 38 ns
(above), the pulling tone run is 440 ns against the plan's 300 ns, and the
whole run carries the counter through d_cosim. signoff started the twelve
coverage runs first and pulling, the longest run, only 9 minutes in, so
pulling set the end of the run at 30 minutes.

## Budgets by run on the extracted core

Minutes of each bench in the clean-clone `.ci/run` of commit 9b541d1
(2026-12-25), from the times of its run folders. Each run is one ngspice
thread, and the machine held at most nine of them on its 8 cores, so a run's
minutes are close to its CPU minutes. The two configurations ran side by
side. The whole CI took 51 minutes against the plan's 30, and about 326
run-minutes against the plan's 230.

| bench | runs | minutes | plan |
|---|---|---|---|
| coverage | 4 corners + 8 samples | 145 (10.9 to 17.8 a run) | 48 |
| whole | 4 corners | 76 (18.0 to 21.9 a run) | 32 |
| buffer | 4 corners | 39 (8.8 to 11.5 a run) | 8 |
| pulling | tt | 21.5 | 14 |
| deadcore | tt | 10.1 | not in the plan |
| startup, kultank and core | slow, twice | 8.1 and 12.0 | 2 |
| startup, planted VBP fault | slow | 7.4 | |
| power | tt, two runs | 6.1 | 6 |
| phasenoise | tt | 0.8 | 1 |

The extracted core costs more than the plan allowed. Each coverage run took
10.9 to 17.8 minutes against 4.5 to 6.1 in the first cut, from the extracted
core's wiring (the schematic's 482 devices, but 2509 fF in many small
capacitors) and from the settled schedule, now 200 ns; we did not run the
two apart. With about 326 run-minutes on 8 cores the run cannot end before
41 minutes, and queueing and the planted fault's start-up rerun at the end
made it 51. We have not cut a run to meet 30 minutes, since every run holds
a locked row at a locked corner or sample count. The time-outs were raised
to 20 to 40 minutes so that a loaded machine cannot cut a run short.

## Corners and the review's repairs

**Coverage read the core while it was starting.** At slow_hot the core starts
about 12 ns after the supply ramp, and the first cut read code 0 from 11.2 ns,
so its worst overlap was that of a growing tank. The coverage bench now has a
30 ns lead at code 0. Each code then holds for 7.5 ns: 4.5 ns at VTUNE 0.2 V,
read from 2.5 ns on because the plates that the code turns off settle there
(5.5 ns and 3.5 ns since, below),
and 3 ns at 1.0 V, read from 1.2 ns on. The post refuses any read whose
carrier moves by more than 1 MHz between the halves of its window or whose
envelope changes by more than 5% across it, and names the read
(tests/test_coverage_post.py plants both cases). In the extracted runs below
the largest drift was 0.39 MHz and the largest envelope change 0.6%.

**The read at 2.5 ns was too early at slow.** The first sign-off run on the
extracted core refused the coverage run at slow: code 2 at 0.2 V drifted
-1.007 MHz across its window, with the envelope still rising 1.0%. Read in
0.8 ns windows from the same run, code 2 sat 30 MHz high until 2.4 ns after
its step, then 1.7, 0.5 and 0.2 MHz high at 2.4, 2.8 and 3.2 ns, so the
read caught the tail of the carry settling, which the pulls make slowest at
-40 C. The low half is now 5.5 ns and read from 3.5 ns on, which adds 20 ns
to the transient. Rerun at slow (`signoff sim signoff/kultank.toml coverage
--corner slow --samples 0`): largest drift 0.149 MHz, largest envelope
change 0.24%, gap 0 MHz, least overlap 63.44%. The late-read, full-sweep and mismatch records below were
taken with the 2.5 ns read.

**Off bank plates had no defined level.** The NMOS pull (gate VDD, source
ONB) leaves an off plate near VDD - Vt and then charges it in weak inversion.
A late-read scratch run of the first cut, 31 to 32 at slow_hot, read
5077.2 MHz 1.2 to 3 ns after the step and 5082.5 MHz 70 to 95 ns after it,
still rising. Each plate now also has a PMOS pull (0.15/1 um, gate VSS,
source ONB), which holds an off plate at VDD through about 200 kohm.
Scratch late-read runs at slow_hot on the schematic, carrier in MHz after the
31 to 32 step:

| pull | before | 1.2-3 ns | 2.5-4.25 ns | 4.5-6 ns | settled |
|---|---|---|---|---|---|
| none (first cut) | 5096.9 | 5077.2 | | 5079.8 | not by 95 ns (5082.5) |
| PMOS, L 0.5 um | 5074.0 | 5059.0 | | 5059.2 | 5059.2 |
| PMOS, L 1.0 um | 5057.1 | 5044.0 | 5043.3 | 5043.1 | 5043.1 |
| PMOS, L 1.3 um | 5047.2 | 5036.5 | 5034.3 | 5033.6 | 5033.5 |
| PMOS, L 1.6 um | 5037.6 | 5030.1 | 5026.5 | 5024.8 | 5024.3 |
| PMOS, L 2.0 um | 5025.6 | 5023.3 | | 5014.1 | 5012.8 |

The pull's loss does not fall as 1/L: the channel under a grounded gate is a
distributed RC, whose conductance at 5 GHz stops depending on L once it is
long, and a longer gate adds capacitance to the plate, which shrinks the
step. The sizing bench (code 0, VTUNE 1.0 V, slow_hot, schematic) gave:

| variant | rest of tank (uS) | start-up gain |
|---|---|---|
| first cut, no PMOS pull | 1363.5 | 2.635 |
| PMOS pull L 1.0 um | 1558.7 | 2.305 |
| L 1.3 um | 1533.7 | 2.343 |
| L 1.6 um | 1522.4 | 2.360 |
| L 4 um | 1544.0 | 2.328 |
| L 8 um | 1618.7 | 2.221 |
| rhigh 0.5 x 100 um instead | 1648.0 | 2.181 |
| L 1.0 um, NMOS pair 44 um | 1595.9 | 2.369 |
| L 1.0 um, NMOS 42 um, PMOS 28 um | 1623.0 | 2.349 |
| L 1.0 um, TRIM 9 | 1559.6 | 2.370 |

We chose L = 1.0 um. It settles a 31-unit carry to 0.2 MHz within 2.5 ns at
slow_hot and costs about 195 uS at code 0, 3.1 uS a unit against the plan's
1 uS, which no linear pull that settles within a few nanoseconds can meet. A
wider pair buys little, because at slow_hot the pair is current-limited, so
the pair was kept and the start-up gain at code 0, slow_hot is 2.33 against
the plan's 2.5 (`make sizing`, schematic: slow 3.66, slow_hot 2.33, tt 3.34,
fast 3.15). The startup and coverage rows at slow_hot carry the margin.
`make lateread` on the schematic with the pull (slow_hot, step at 40 ns,
read at the coverage bench's window and 300 ns later): 31 to 32 read
5.06803 GHz and 5.06781 GHz, 32 to 31 read 5.08238 GHz and 5.08205 GHz, so
the late shift is -0.338 MHz at most, inside 1 MHz.

**The start-up bench could not fail.** It took the final amplitude over the
5 ns before its TRIM step at 25 ns, so a core still growing there set its own
final value, and t90 came out below 25 ns whatever the core did. Bias faults
tried in scratch copies showed it: an eighth of the header current read
24.4 ns "met". The TRIM step is now at 80 ns, the final amplitude is read
over 75 to 80 ns, and the post refuses a core whose envelope moves by more
than 1% there (tests/test_startup_post.py). On the extracted core at slow
the bench read t90 16.27 ns when it was changed; the clean-clone run of
commit 9b541d1 reads 13.87 ns.

**The planted start-up fault.** A fault that makes the core squeg or grow
past 80 ns is refused by the post, and signoff counts a refused run as no
catch, so the planted slip must give a settled but late core. Scratch runs at
slow on the extracted core: the VBP diode drawn at w 640 um, l 3 um (same W/L,
ten times the gate area) read 27.7 ns; at w 960 um, l 4.5 um it read
48.4 ns; an eighth of the VBP mirror's width did not settle. The planted
patch is the second: a longer diode kept at the same W/L holds the same
current but loads VBP with tens of picofarads of gate.

**The LO detector switched gradually.** The detector in the pre-amp is now a
comparator with hysteresis. Its sensing pair, coupled off the LO, is compared
with a reference pair whose gates sit one resistor drop above and below the
sensing pair's bias, so both pairs draw the same mean current at a gate
amplitude of about 1.4 times that drop, for square-law and exponential
devices alike. The drop is a mirrored IBIAS current in rppd, so the threshold
does not follow kT/q. A two-stage comparator and two inverters give STOP and
RUN at the rails, which steer all 20 uA through the offset resistor or none
of it. RUN switches off a fifth of the string current, so the hold threshold
sits about 20% below the release. Failures met on the way: the supply ramp
lifted the coupled gates and read as an LO until 18 ns (the reference gates
now have the same network, returned to VDD); a second stage unlike the
mirror tripped 15 to 20 mV off balance; the offset cleared with a 9 ns time
constant (resistor 60u to 40u, rhigh 5u to 2u); a switched snap current at
the comparator made the hysteresis so wide that slow_hot never held. The
pre-amp now draws 0.347 mA at tt, against 0.3 mA in the plan.

**The first divider stage could not follow at fast.** With the detector
fixed, the detector bench at fast (schematic) still found 9 steps neither
LO / 8 nor static, all at 813 to 847 MHz: at 5.25 GHz the first stage needed
475 mVpp to start dividing and lost lock below 421 mVpp, above the detector's
release of 415 mVpp. Its loads at 4.4u fixed fast and lost slow_hot at
276 mVpp; at 3.8u the detector bench (`make detector`, schematic, drive
stepped up and down through about 150 to 450 mVpp of LO) reads:

| corner | stray steps | release | hold | offset held / released |
|---|---|---|---|---|
| slow_hot | 0 | 361.8 mVpp | 255.4 mVpp | 393 / 24 mV |
| fast | 0 | 414.5 mVpp | 309.0 mVpp | 372 / 8.5 mV |

In both runs the quiet start from the supply ramp stays static and a start
with an LO present divides. The hold at slow_hot is 1.4 dB above the first
stage's least dividing swing there (about 217 mVpp at 5.25 GHz). Mismatch of
the detector was not run.

**The latches were skewed for the simulator.** The first cut drew each
cml_latch's QN load 2% long. The loads are equal now, and the whole,
deadcore, power and detector benches kick every latch with a 100 ps, 20 uA
pulse at 15 ns, once VBN is up; a kick at 3 ns came before VBN and did
nothing. Runs at tt (schematic core): whole count_error 0.194, deadcore
COUNT 0 and PASS 0.

**Pulling took more than 30 minutes.** The PMOS pulls add 126 MOS to each VCO,
and the pulling run was cut by its 30-minute limit. In 30 ns runs of both
VCOs at tt, gear at 5 ps read the carrier 46 MHz below trap at small steps,
gear at 8 ps 109 MHz below, trap at 8 ps 32 MHz and trap at 10 ps 49 MHz, and
trap at 10 ps took 36% less CPU than gear at 5 ps. The bench now integrates
by the trapezoidal rule at 10 ps, which keeps the numerical error of the
landed bench, and its free run is 40 ns. Both of its runs use the same step,
so the tone still sits 20 MHz from the carrier that the same integration
gives. Run at tt on the schematic core: 16.5 CPU minutes, spur rejection
40.22 dB, loop beat 15.17 MHz (first cut 39.82 dB and 15.25 MHz).

## Drawn core

The core is drawn by layout/vco_core.py from four blocks, each a short
klayout.db script of the kit's PCells: the pairs with their coupling
capacitors, gate bias and varactor (layout/pair.py), the band capacitor
(layout/band.py, placed inside the pair block), the bank (layout/bank.py) and
the header (layout/header.py).

- Pairs: one PCell row of 22 fingers for the NMOS pair and 18 for the PMOS
  pair, units of two fingers around a shared drain alternating between the
  two devices, a dummy at each end. Gates of one device are bridged above the
  row and those of the other below it, so each row is point-symmetric and
  TANKP and TANKN see the same wiring. Each strip is contacted only under its
  own Metal2 line, so no drain's Metal1 runs beside a source's, and each
  drain line ends at its last drain. In the NMOS row each gate bar lies
  under the drain line of its own net and is tied to it along its length.
  The PMOS well is tapped at both ends of the row on the source line.
- Varactor: two one-finger SVaricap cells (Nx = 1) across the axis, the
  upper one mirrored so that their well contacts meet between them. One
  two-finger cell runs three G1 straps beside G2 straps, two cells only two.
- Band capacitor: the two 7 um MIM halves under the tank bars, mirrored across
  the axis, with the switch standing between their plates, strips across, so
  each plate reaches its strips on Metal5 within its own half. The pulls and
  the BAND inverters sit in one row above the switch; no supply runs under a
  plate. BAND enters on Metal2 at the left edge. Its sizes are named
  constants at the top of layout/band.py.
- Header: 25 slots, 23 slices and a dummy at each end, weights placed
  symmetric with the same mean distance from the centre.
- Bank: an 8 x 8 common-centroid array of one drawn unit (CP left, CN right,
  mirror images), a bit-line band through every site, grounded Metal5 screens
  between plates, tank lines on Metal5 11 um apart joined above the array.
  The 64th site is empty and there is no ring of dummy capacitors: there is
  no room inside 120 um, and the screens give the edge units the same
  Metal5 surroundings. This departs from the plan.
- Assembly: TopMetal2 trunks for TANKP and TANKN from the top edge, 2 um wide
  and 10 um apart over the pair's tank bars, jogging out by 1.5 um to land on
  the bank where they always did; supply straps on Metal3 and VTOP straps on
  TopMetal1 at both sides, a ring of substrate ties.

**The first bank was far over its wiring budget.** Its TANKP and TANKN
TopMetal1 stripes ran 1.64 um apart, grounded shields sat under them, and
each unit's two Metal5 plates were 0.24 um apart. The whole core then carried
98 fF of differential tank wiring against 20 fF in the plan, the bank step
was 1.20 fF against 1.60 fF, and the core's capacitance at code 0 was
336.6 fF against 211.5 fF, more than the fixed capacitor could give back.
The bank was redrawn (tank lines on Metal5 far apart, screens between plates
rather than under tank metal, the switch under a plate, ONB lines away from
the plates), which brought the wiring to 51 fF and the step to 1.41 fF.

**Extraction.** Magic can't extract sg13_hv_svaricap, and `signoff extract`
then writes no netlist. layout/vco_core.py also writes a copy of the GDS in
which the varicap keeps only its Metal1, and `signoff extract
layout/extract.toml vco_core` extracts that copy against the schematic less
the varicap. layout/extract.py joins Magic's fingers per schematic device,
names the nets that the extraction leaves unnamed (the plates of the units
of one bit, which are interchangeable) by what they touch, drops shorted
dummies, and puts the varicap back as the schematic has it. Each device keeps
its schematic path (xpair.xmn1), which ngspice takes as a plain name, so the
benches' altermod and alter reach the same device in both netlists.
signoff/core.toml names the result as the core's `extracted`, and signoff
checks it against the schematic and Magic's capacitance.

**startup_core failed on undrawn surroundings.** The first clean-clone run
(commit fb27faf) failed the row in signoff/core.toml, because the start-up
bench also holds the bias, coil, buffer and pre-amp, which that
configuration listed as cells without layout. They are the row's test
surroundings, not part of the drawn core, so core.toml now takes them in as
fixed netlists through its spice includes, and the row is judged on the
extracted core (13.87 ns at slow, clean-clone run of commit 9b541d1).

**Layout failures met.** Via1 to Via4 arrays over 3 x 3 need 0.29 um spacing
(V1.b1). Four ptap1 PCells overlapping at the ring's corners put contacts on
top of each other; the ring is four pieces that do not overlap, joined by one
Metal1 ring. The pair's supply straps were 0.2 um from its VTOP pad stacks
(M3.b); the straps moved outside the VTOP column. Metal2 lines of the pair
rows were 0.225 um apart beside 0.6 um lines, which KLayout's deck passed but
our own rule script did not; they are 0.28 um apart. A TopMetal1 strap to the
coupling capacitor left a 0.6 um notch to a via pad (TM1.b). Four layout
builds started together failed once on a missing PCell module: the kit's
PCell library preprocesses its modules in the temporary folder and deletes
them after import, so kit.load() gives each import a folder of its own.

**Centring the band on the extracted core.** The extracted core carries more
capacitance than the schematic and a smaller bank step, so the fixed
capacitor, which took the first cut's 40 fF a side of estimated wiring as
well, was re-sized on the extracted core. At 1.6 um it left code 32 at about
5.37 GHz at tt; at 2.9 um the coverage bench on the extracted core reads:

| corner | code 32, 0.2 / 1.0 V | band of all codes | least overlap | gap |
|---|---|---|---|---|
| tt | 5.1925 / 5.2298 GHz | 4.865 to 5.651 GHz | 67.02% (31-32) | 0 |
| slow_hot | 5.1323 / 5.1673 GHz | 4.765 to 5.647 GHz | 61.69% (2-3) | 0 |
| fast | 5.2353 / 5.2741 GHz | 4.938 to 5.647 GHz | 71.79% (31-32) | 0 |

**Budgets from the extraction** (`make budget`, this commit). The core is
120.00 x 117.68 um, inside 120 x 120 um. Wiring on the tank, from the own
netlist, against the first drawing:

| | TANKP | TANKN | first drawing, TANKP / TANKN |
|---|---|---|---|
| to VSS | 27.2 fF | 30.9 fF | 36.2 / 39.2 fF |
| to the bank and band plates | 24.3 fF | 24.1 fF | 22.7 / 22.6 fF |
| to VTOP, VDD, VTUNE and other nets | 9.0 fF | 10.0 fF | 12.4 / 15.3 fF |
| to ground, in all | 60.5 fF | 65.0 fF | 71.4 / 77.1 fF |
| across to the other side | 9.2 fF | 9.2 fF | 13.8 fF |
| a side's load (ground + 2 x across) | 78.9 fF | 83.4 fF | 99.0 / 104.7 fF |

That is 40.5 fF differential against 50.9 fF, with the band capacitor's own
tank wiring in place of the fixed capacitor's. About 11 fF of it is plate
coupling beside each MIM. The two sides still differ by 4.6 fF: the bank has
five TANKN lines against four TANKP lines and the longer TANKN bus, about
3.5 fF, and the PMOS drains see 0.8 fF more VTOP on the TANKN side.

The tankcap bench at tt reads the core's differential capacitance at 5.25 GHz:

| | schematic | extracted |
|---|---|---|
| band 2's top (code 0, VTUNE 1.0 V, BAND high) | 151.23 fF | 205.21 fF |
| band 1's top (the same, BAND low) | 179.50 fF | 232.87 fF |
| band step | 28.27 fF | 27.66 fF |
| code 0 and code 63 at 0.6 V | 182.45, 283.10 fF | 235.81, 324.82 fF |
| mean step | 1.5976 fF | 1.4129 fF |

Band 2's top was then 3.7 fF over the 201.5 fF it should reach, and 2.2 fF
over 203 fF, so the band switch was narrowed (Second band, below), which
brings it to 201.98 fF. The first drawing of the band capacitor read
213.68 fF. Runs of the bench on copies of the own netlist, each without one group of wiring
capacitance, show what band 2's top still carries: the tank wiring 31.1 fF,
the bank plates' wiring to VSS, ONB, BANK and VDD 19.9 fF, the pair's gate
nets 1.5 fF and the band capacitor's plates 1.2 fF.

Carry steps, each in units of the code 0 to 63 mean step (the bench prints
ten digits since this commit; the first drawing's figures are rerun that
way):

| carry | schematic | extracted | first drawing | extracted / schematic |
|---|---|---|---|---|
| 0 to 1 | 1.0001 | 1.0034 | 1.0033 | +0.33% |
| 1 to 2 | 1.0001 | 1.0004 | 1.0004 | +0.03% |
| 3 to 4 | 1.0001 | 0.9973 | 0.9973 | -0.28% |
| 7 to 8 | 1.0001 | 0.9929 | 0.9931 | -0.72% |
| 15 to 16 | 1.0000 | 1.0064 | 1.0064 | +0.64% |
| 31 to 32 | 1.0000 | 1.0054 | 1.0051 | +0.54% |

Read to ten digits, the 31 to 32 carry of the first drawing also misses 0.5%.
The redraw moved no carry by more than 0.03%.

The tank lines' loop, from the drawn TopMetal2 trunks between the coil's
ports and where the shorter one ends, is 388 um2. In a uniform field that
gives a 0.75 nH lobe of 0.1 mm2 k = 0.02 to the 1 nH aggressor, that is
0.067 pH, 7.7% of the clover's net 0.866 pH, so the trunks are not crossed.
The estimate takes the whole tank current down both trunks and leaves out the
bank's lines, whose neighbouring columns loop in opposite senses.

**The second band's redraw.** The band capacitor took the fixed capacitors'
place, and the tank wiring was then cut where scratch copies with single
structures removed showed it (Magic extracts a wire's fringe to the
substrate at 25 to 40 aF per um of edge, so short, few edges count most):

| change | differential wiring | band 2's top |
|---|---|---|
| band capacitor drawn | 48.9 fF | 213.7 fF |
| pair strips contacted under their own line, drain lines narrowed and spaced | 42.8 fF | 207.4 fF |
| NMOS gate bars under their drain lines, small drain taps, 2 um bars and trunks, VTUNE out to the left | 41.7 fF | 206.2 fF |
| two one-finger varicaps, TANKN bus 0.6 um higher | 40.9 fF | 205.6 fF |
| trunks 10 um apart, PMOS well tapped at the row's ends, drain lines end at the last drain | 40.5 fF | 205.2 fF |

Tried and not kept:

- A TANKP bus on TopMetal2 took 1.0 fF off band 2's top but moved the 15 to
  16 carry from 1.0064 to 1.0072.
- Trunks moved 1.5 um in along their whole length moved the same carry to
  1.0069, and lifted 1 um off the bank's landings to 1.0080: the top row of
  units sees the trunks' feet. The feet stay where they were.
- A copy of the kit's SVaricap with its gate straps cut to half length would
  have taken 3 fF across, but a cell that is no longer the kit's PCell fails
  the kit's DRC on the varicap's own ties and contacts, and LVS loses its well.
- Bank bridges trimmed back onto the MIM fail TM1.a and moved the cross
  term by only 0.2 fF.
- The band capacitor's MIMs 2 um closer, their plates over the switch with no
  Metal5 comb, raised band 2's top by 0.2 fF.
- The tankcap bench's echo printed six digits, which steps the carries in
  units of about 0.07%; it now prints ten.

## Bias paths, loops and their start-up

No block of kultank biases itself: every current comes from IBIAS, which the
chip's bias generator draws out of the pin, and no block holds a feedback
amplifier, so there is no loop whose phase margin needs showing. The paths
and loops are:

| path or loop | kind | how its start is shown |
|---|---|---|
| IBIAS diode, NREF reference, 8x mirror, VBP diode, header slices | open mirrors | startup bench at slow, t90 13.87 ns on the extracted core; the planted VBP diode fault delays it to 48.7 ns (clean-clone run of commit 9b541d1) |
| VGP replica (rppd drop over a 1/32 PMOS) to the PMOS pair's gates through rhigh | open replica | startup bench; header headroom printed by the sizing bench |
| VBN diode to the tails of buffer, pre-amp, divider and converter | open mirror | whole and buffer benches, the LO settled within 2 ns of the core |
| gate-bias replicas of the buffer, pre-amp clock and divider clock | open replicas | whole, buffer and detector benches |
| cross-coupled pair and tank | positive feedback, meant to oscillate | start-up gain 2.33 to 3.66 at code 0 (sizing bench); startup bench; the coverage post refuses a read whose envelope still grows |
| NMOS pair cross-coupled at DC | at DC the coil shorts TANKP to TANKN, so the pair is a diode and the common mode is stable | every transient starts from the supply ramp without a forced operating point |
| hold pair of each CML latch | positive feedback, meant to latch | whole bench at every corner |
| detector comparator, STOP and RUN, switched string current | positive feedback for the hysteresis | detector bench: from the supply ramp with no LO it holds STOP, with an LO it divides within 50 ns; with no LO even the smaller string current reads STOP, so the loop can only settle there |

## Records on the first drawing

These runs are make targets outside CI, on the extracted core of the first
drawing, with its fixed capacitor, and with the records configuration
(records/records.toml) or kultank.toml. The second band's records, below,
were taken again on the redrawn core.

**Coverage with mismatch at slow_hot** (`make coverage-mismatch`, 8 fixed-seed
samples): gap 0 MHz in every sample; least overlap 59.42% (sample 3, codes
31-32), the others 60.65 to 61.71%, against 61.69% without mismatch. The
first cut read 10.5 to 43.5% here, with 3 of 8 samples under 30%, all at codes
0-1 while the core was still starting. The least settled overlap holds more
than 36%, so the varactor's range was left as it is.

**Late read** (`make lateread`, slow_hot): 31 to 32 read 5.13231 GHz at the
coverage bench's window and 5.13195 GHz 300 ns later; 32 to 31 read
5.14588 GHz and 5.14512 GHz. The largest shift is -0.76 MHz, inside 1 MHz.

**Start-up gain** (`make sizing`, code 0, VTUNE 1.0 V): slow 3.85, slow_hot
2.36, tt 3.40, fast 3.11.

**Full sweep** (`make fullsweep`: every code at both ends of the control,
each code held 12 ns and read after 5 ns at 0.2 V and after 2 ns at 1.0 V,
compared code by code with the coverage bench's measured and fitted codes):

| corner | gap | least overlap | largest difference from the coverage bench |
|---|---|---|---|
| tt | 0 MHz | 65.64% (codes 15-16) | 0.99 MHz measured, 0.39 MHz fitted |
| slow_hot | 0 MHz | 61.90% (codes 15-16) | 0.37 MHz measured, 0.36 MHz fitted |
| fast | 0 MHz | 71.83% (codes 15-16) | 0.44 MHz measured, 0.36 MHz fitted |

The coverage bench's 2.5 ns read after a code step therefore agrees with a
read after 5 ns within 1 MHz at every code, and its bit fit gives the codes
that it does not measure within 0.4 MHz.

## Crossings

These runs were on the first drawing; the second band's crossings, on the
redrawn core, are under "Second band".

`make crossings` runs the start-up, coverage, buffer and detector benches
once, on the extracted core, at the crossings of the specification's ranges
that the locked corners lack (records/records.toml): fast_low (ff, 85 C,
1.08 V, passives bcs), slow_fast_rc (ss, 85 C, 1.08 V, passives bcs) and
fast_slow_rc (ff, -40 C, 1.32 V, passives wcs). Slow and cold is the locked
corner slow, which the sign-off runs for every row. The start-up, coverage
and buffer runs came before the detector change below, which does not touch
the LO load (the detector's loads are DC only), and the coverage runs read
each code from 2.5 ns, before the move to 3.5 ns.

| crossing | gap | least overlap | buffer swing | TEST_EN shift | start-up t90 |
|---|---|---|---|---|---|
| fast_low | 0 MHz | 73.37% | 581.6 mVpp | 0.087 MHz | 10.11 ns |
| slow_fast_rc | 0 MHz | 70.24% | 511.4 mVpp | 0.028 MHz | 13.61 ns |
| fast_slow_rc | 0 MHz | 64.16% | 745.3 mVpp | 0.201 MHz | 8.16 ns |

Every core row holds at every crossing. The detector did not.

**The second divider stage rang with its clock held.** At slow_fast_rc with
no LO, clk_div toggled at 360 to 800 MHz although the detector held the
first stage's clock 335 mV apart. The first stage stood still, but through
the level shift it held the second stage's clock only 0.24 V apart, and with
low-ohmic loads at ss and 85 C the second stage's 8u hold pair could not
keep its state against the half-open track pair, so the stage rang as a ring
of two latches. A scratch run of the same corner with a 10u hold pair stayed
static, and 12u is used.

**The detector never released at ff, -40 C.** At fast_slow_rc the detector
held the divider static at every step up to 435 mVpp of LO and at a start
with 583 mVpp, so a running core would have counted nothing. The sensing and
reference pairs draw a current that grows as exp(drop / nVt), which is
largest at -40 C, and with high-ohmic 70u loads the reference pulled its
load down to 0.18 V. The comparator's inputs then sat below its threshold
and it could not switch. At 40u the loads sit at 0.45 V or more with no LO
at all seven corners (scratch transients), and the detector releases there
for a start with 587 mVpp.

With both changes, the detector bench (`make detector` and the crossings,
extracted core not involved, since the bench drives the buffer from a
source) reads:

| corner | stray steps | release | hold | quiet start | driven start |
|---|---|---|---|---|---|
| tt | 0 | 382.4 mVpp | 273.5 mVpp | static | LO / 8 |
| slow | 0 | 333.0 mVpp | 221.3 mVpp | static | LO / 8 |
| slow_hot | 2 | 361.9 mVpp | 255.7 mVpp | static | LO / 8 |
| fast | 0 | 414.4 mVpp | 309.0 mVpp | static | LO / 8 |
| fast_low | 0 | 379.2 mVpp | 343.8 mVpp | static | LO / 8 |
| slow_fast_rc | 3 | 291.2 mVpp | below 155 mVpp | static | LO / 8 |
| fast_slow_rc | post failed | above 435 mVpp | | static | LO / 8 at 587 mVpp |

Three misses stay, and signoff/pending lists them (detector-crossings). At
slow_hot the two stray steps are the release and the hold themselves: near
its threshold the comparator took about 16 ns to decide, inside the step's
read window. At slow_fast_rc the hold lies below the first stage's least
dividing swing there (between 244 and 272 mVpp), so from 155 to 244 mVpp
clk_div is neither static nor LO / 8. At fast_slow_rc the release lies between 435 and
587 mVpp, above the sweep. In every case a dead core leaves clk_div static
and a running core, whose LO is 511 mVpp or more at every corner and
crossing, divides. The threshold spreads about 3:1 over the crossings
because the reference drop follows rppd while the pairs follow nVt; a
reference that tracks the first stage's sensitivity is the fix, and it is
not built. The project's own rows in records/records.toml (detector_stray,
detector_quiet_static, detector_driven_divides) keep these cases.


## Counter bench and reset test

The counter bench (benches/counter_tb.sv, run by benches/counter.py in
Icarus) drives clk_div from an oscillator model in SystemVerilog whose edges
are timed from a fixed origin, so rounding never becomes a frequency error.
Its 41 cases cover the whole-circuit set-up (REF_CLK 100 MHz, WINDOW 10),
counts ending in .1 and .9 at ten phases each, an oscillator that dies after
a good count (held low, held high, and within a gate), WINDOW 0 and 4095,
tester windows at 50 MHz with the limits at the band's edges, and a count
that saturates with COUNT_MAX all ones. The reset test runs two counters,
one of them with clk_div stopped from power-up, asserts RST_N with the
clocks running and with clk_div stopped, and samples the outputs for
unknowns every REF_CLK period from one period into the first reset.

`signoff sim signoff/kultank.toml counter` on commit 8882f17: failures 0,
count_error 0.9 counts, reset_unknowns 0, 32 s of CPU. The 0.9 is a .1 or
.9 count landing on its far neighbour, which a correct counter does at some
phases of the gate. The bench found no fault in the counter. Two faults of
the bench itself were met and mended. Icarus 13 takes $isunknown of a
concatenation as true inside an if, so the bench tests the XOR of the bits
against x instead. The unknown-output sampling first started in the step
that asserted RST_N, before the asynchronous clear took effect, and now
starts one period into the reset.

A count of exactly 2^20 - 1 is a real count and passes when COUNT_MAX is all
ones. Only a count past it sets the saturation flag, which the bench checks.
WINDOW = 0 gives a gate of one REF_CLK period.

## Counter flow

flow/run.py takes freq_counter through the kit's stock OpenROAD flow with
CORNERS = slow fast, then times the routed result one corner at a time in
OpenROAD with that corner's Liberty, the flow's SPEF and the 5% derate
(flow/slack.tcl). `signoff sim signoff/kultank.toml flow` on commit 8882f17:
734 cells (119 flops) on a 200 x 200 um die at 47% use, no route violations
or antenna nets, worst slack 0.1048 ns at slow (hold at the START input;
setup 0.1612 ns on the clk_div clears) and 0.1103 ns at fast (hold from
ack_sync_1 to ack), no slew, capacitance or fanout violations. The run took
91 s and about 2 CPU minutes.

Two failures were met. The first routed run broke the Liberty fanout limit
of 8 on the REF_CLK tree, because CTS_BUF_DISTANCE of 100 put no buffers in
the upper branches and the root drove 16 leaf buffers; 50 keeps every driver
within 8. Before placement the clk_div clears showed -0.62 ns of setup, since
the clear net reaches every clk_div flop through one gate with no buffers yet;
the placer's repair buffers it, and it stays the worst slow setup path.

OpenSTA has no -datapath_only, so the COUNT crossing is a set_max_delay of
20 ns (two REF_CLK periods, the counter's fixed wait) with
-ignore_clock_latency, and its hold check is cut. The flow's parasitics come
from the platform's one nominal extraction rule file, so the wires are
nominal at both corners under the 5% derate. A scratch extraction with the
wire RC scaled by 1.11 at slow and 0.89 at fast, not committed, gave 0.098 ns
at slow and 0.111 ns at fast.

## Phase-domain model

model/vco_phase.va carries the phase as a unit phasor (x, y) rather than
as an angle, which grows by 2 pi every 190 ps and would leave the
simulator's relative tolerances looser than the beat. Its rate is
2 pi (f0 - (f0 / Q) (I_inj / I_osc) y), whose average over a carrier period
is Adler's equation. benches/phase_model.py holds the block runs and the
model runs, and both the lockrange bench and the model records call it. The
tuning comes from the core with the clover (code 32 at 0.6, 0.2 and 1.0 V,
which also gives the amplitude and the core current), the bit steps and Q
from an .ac of the passive clover tank, and L and M from an .ac of each coil
at 100 MHz. The lock range uses the loop's M, the tank's figures being the
same for both coils by design. The model's coverage is one transient of 128
model instances (64 codes at both ends of VTUNE) at a 1 ps step.

`signoff sim signoff/kultank.toml lockrange --corner tt` on commit 376da62
read the free-running loop at 5.197541 GHz, beats of 15.7242 and -17.3201 MHz
with the tone 20 MHz above and below, a solved carrier of 5.198201 GHz, and a
lock range of 11.261 MHz on transistors against 10.821 MHz from the model
(error 3.911%). The model's coverage at tt: gap 0 MHz, least overlap 68.12%
(codes 0-1). The bench took 8.4 CPU minutes and 3 min 43 s on three
processes; the two tone runs are 200 ns each, read from 25 ns, two whole beat
periods.

Four failures were met.

**The model's phasor collapsed at the start of every transient.** OpenVAF
keeps idt's initial value in the operating point only and restarts the
integral from zero in the transient, so the phasor started near 1e-18 and
took about 40 ns to regrow, with the injection too weak until then. The
first model runs gave unequal beats (17.59 and -16.87 MHz) and a lock range
that moved with the step (10.32, 10.16 and 10.05 MHz at 2, 1 and 0.5 ps), and
with a fast phasor restoring rate there was no pulling at all. The start at
phi = 0 is now added outside the integral (1 + idt(..., 0)), and the lock
range reads 10.80, 10.82 and 10.83 MHz at those steps, whatever the
restoring rate.

**The tune run refused VTUNE.** The varactor's wells carry the tank's second
harmonic onto VTUNE as about 20 mV, so the read now checks VTUNE's mean over
the window, not every sample.

**I_osc from the core current put the model 20% low.** The current-limited
estimate, 4 / pi times the 1.25 mA core current, gives 1.59 mA and a model
lock range of about 9.0 MHz. The tank's current at the measured amplitude,
A / Rp = 0.912 V / 687 ohm = 1.33 mA, is used, since the measured swing sits
below the 1.09 V that the current-limited estimate predicts.

**One tone gave the wrong lock range.** The upper tone alone gives 12.37 MHz
(+9.8%), because the free run read the carrier 0.66 MHz below the carrier
solved from both beats. The two-tone solve removes this.

The planted model fault (clover_lobe_unit.patch) types lobe 3 of the clover
as 0.76875p. On a patched copy, `signoff sim ... lockrange` read L at
2.230 nH and code 32 at 6.068 GHz, and model_coverage_gap missed by 300 MHz
while model_code_overlap held at 69.58%. lock_range_model missed too
(42.91%), since the model's amplitude and carrier come from the faulted
clover while the transistors' lock range is the unfaulted loop's.

The records (`make model-tuning` and `make model-lockrange` on commit
376da62) are from the model:

| corner | Q | A | codes reach | least overlap |
|---|---|---|---|---|
| tt | 7.00 | 0.912 V | 4.862 to 5.659 GHz | 68.12% (codes 0-1) |
| slow | 8.75 | 0.914 V | 4.780 to 5.643 GHz | 64.04% (codes 0-1) |
| slow_hot | 5.80 | 0.690 V | 4.779 to 5.638 GHz | 63.38% (codes 0-1) |
| fast | 5.95 | 0.903 V | 4.935 to 5.656 GHz | 72.34% (codes 0-1) |

The band's edges lie within 15 MHz of the coverage bench's at each corner.
The lock range against the aggressor's source level is 2.705, 5.410, 10.82,
21.64 and 43.29 MHz at 25, 50, 100, 200 and 400 mV, 108.2 MHz/V throughout.
The model is linear by construction, so this record cannot show where the
transistors leave Adler's law.

## Second band

**Band capacitor sizing.** The band capacitor replaces the fixed one: two
7 x 7 um cap_cmim halves (74.6 fF each) and one NMOS switch in series across
the tank, on with BAND low. Its first switch was 37.5 um in 15 fingers, the
bank unit's width per femtofarad, so both had the same series Q. A scratch
.ac deck put one band capacitor and one bank unit across a tank held at
0.6 V, each side driven as the core drives it, and read C and G at 5.25 GHz
(schematic):

| corner | band cap on | on loss | off | off loss | step | unit on, Q |
|---|---|---|---|---|---|---|
| tt | 37.29 fF | 26.2 uS | 9.02 fF | 17.4 uS | 28.27 fF | 2.435 fF, 47.5 |
| slow_hot | 40.93 fF | 43.9 uS | 9.41 fF | 13.3 uS | 31.52 fF | 2.663 fF, 30.7 |
| fast | 33.62 fF | 21.5 uS | 8.64 fF | 16.7 uS | 24.98 fF | 2.206 fF |

The on-state Q was 47.0 at tt and 30.8 at slow_hot, the bank unit's. A
switch 1.7 times wider loses 15.0 uS at tt and 24.9 uS at slow_hot, but
leaves 12.40 fF off, 3.4 fF more at band 2's top, about 40 MHz at fast,
which the tank wiring could not give as well, so we did not take it.

The plate pulls set much of the off capacitance. Pulls scaled from the bank
unit (fifteen units' worth, PMOS 2.25/1 um) left 11.49 fF off and lost
39.7 uS in band 2; with no PMOS pull the off state read 8.41 fF but has no
defined level. BAND is static, and in a change to band 2 the NMOS pulls lift
the plates to VDD - Vt within a nanosecond, so the PMOS pull only moves the
last Vt: we took pulls of 0.75 um (NMOS 0.75/0.13, PMOS 0.75/1), which gave
9.02 fF and 17.4 uS. The band change record below shows how fast that is.

The inverters make BANDON (the switch's gate) from the pin and BANDOFF (the
pulls' source) from BANDON, so the pin drives one small gate.

**Band 2's top sets the wiring cut.** Before the core was redrawn, an interim
netlist stood in for it: the first drawing's extraction with the fixed
capacitor removed, the band capacitor from the schematic with 2 fF of plate
wiring a side, and the tank's wiring to VSS halved and its cross term cut by
35%, 14.3 fF differential in all. The coverage bench on it (`signoff sim ...
coverage --at band=1`, 2026-12-25) read band 2 from 5.089 to 6.004 GHz at tt
and 5.156 to 5.974 GHz at fast, and band 1 from 4.887 to 5.689 GHz at tt,
each with no gap and at least 67% overlap. Band 2's top then has 24 MHz to
spare at fast, and the core's differential capacitance at that top (code 0,
VTUNE 1.0 V, BAND high) is 201.3 fF at tt, which the redrawn core had to
match. The whole bench on it at tt read 5.260 GHz, a count error of 0.25 and
660 mVpp.

**Band 2's top missed 5.95 GHz at fast.** The redrawn core cut the wiring
by 10.4 fF, not 14.3 fF (Drawn core, above), and band 2's top read 205.2 fF
at tt. The coverage bench at fast in band 2 on that extraction read code 0
at 1.0 V at 5.926 GHz, 24 MHz under the 5.95 GHz that leaves room for
mismatch and the transient's read. What is left of the wiring is the bank's
lines and buses, which no change tried could cut without moving a carry.
So the switch took the rest: its off state is most of the band capacitor's
off capacitance. The same coverage run on copies of the extraction with only
the switch's width changed read code 0 at 1.0 V at 5.950 GHz with 22.5 um
(9 fingers) and 5.959 GHz with 17.5 um (7 fingers). We took 17.5 um. Drawn,
it gives (tankcap at tt, extracted):

| | switch 37.5 um | switch 17.5 um |
|---|---|---|
| band 2's top | 205.21 fF | 201.98 fF |
| band 1's top | 232.87 fF | 232.79 fF |
| band capacitor on, alone (schematic .ac, tt / slow_hot) | 37.29 / 40.93 fF | 37.22 / 40.76 fF |
| its on loss, tt / slow_hot | 26.2 / 43.9 uS | 55.2 / 92.5 uS |
| its off capacitance, tt / fast | 9.02 / 8.64 fF | 5.89 / 5.71 fF |

The switch's Q is now about 22 at tt and 14.5 at slow_hot, half the bank
unit's. Its loss lands on band 1 at every code, 6% of the tank at code 0 and
slow_hot. The sizing bench there (`signoff sim records/records.toml sizing
--corner slow_hot`) reads a start-up gain of 2.19 in band 1 (rest of the
tank 1606 uS) and 2.63 in band 2, against 2.36 before the band capacitor.
At slow_hot the buffer bench reads 482 mVpp at code 63, 0.2 V (it read
520 mVpp with the fixed capacitor) and 576 mVpp at band 2's top.

On this core, before the whole of CI, the coverage bench read (`signoff sim
signoff/kultank.toml coverage --at band=...`, 2026-12-26):

| band, corner | codes reach | least overlap | gap |
|---|---|---|---|
| 2, fast | 5.149 to 5.964 GHz | 71.75% | 0 |
| 2, slow_hot | 4.999 to 6.031 GHz | 61.61% | 0 |
| 1, fast | 4.946 to 5.663 GHz | 72.19% | 0 |
| 1, slow_hot | 4.754 to 5.637 GHz | 61.96% | 0 |

**Records of both bands.** These are the make targets outside CI, run on
the redrawn core with the 17.5 um switch (commit 47d3877, 2026-12-26), their
logs in build/records.

Coverage with mismatch (`make coverage-mismatch`, 8 fixed-seed samples): band
1 at slow_hot has no gap in any sample, and its least overlap is 59.39% to
62.42% (61.96% without mismatch). Band 2 at fast, where its top sits lowest,
has no gap in any sample, least overlap 69.73% to 72.64% (71.75% without),
and its top (code 0 at 1.0 V) reads 5.945 to 5.977 GHz against 5.964 GHz
without mismatch. One sample (7) falls 5 MHz under 5.95 GHz and still
covers 5.90 GHz.

Full sweep (`make fullsweep`, all 64 codes at both ends of the control,
each read after it has settled, against the coverage bench's measured and
fitted codes):

| band, corner | codes reach | gap | least overlap | largest difference, measured / fitted |
|---|---|---|---|---|
| 1, tt | 4.864 to 5.655 GHz | 0 | 66.24% (15-16) | 0.93 / 0.21 MHz |
| 1, slow_hot | 4.754 to 5.637 GHz | 0 | 62.04% (15-16) | 0.38 / 0.29 MHz |
| 1, fast | 4.946 to 5.663 GHz | 0 | 72.05% (15-16) | 0.36 / 0.21 MHz |
| 2, tt | 5.084 to 5.997 GHz | 0 | 65.45% (15-16) | 1.37 / 0.34 MHz |
| 2, slow_hot | 4.999 to 6.031 GHz | 0 | 61.69% (15-16) | 0.13 / 0.47 MHz |
| 2, fast | 5.149 to 5.964 GHz | 0 | 71.71% (15-16) | 0.52 / 0.32 MHz |

In band 2 at tt the coverage bench reads codes 16 and 32 at 0.2 V 1.37 and
1.13 MHz above the settled sweep: their carries' plates are still settling
at its read, 0.4 MHz more than the 1 MHz the first drawing showed. The
overlaps are 3 to 4 points above the coverage bench's, which reads those
carries early.

Late read (`make lateread`, slow_hot, VTUNE 0.2 V, the carrier at the
coverage bench's window and 300 ns later): band 1, 31 to 32 read 5.12084 and
5.12060 GHz, 32 to 31 5.13407 and 5.13377 GHz; band 2, 31 to 32 read
5.42178 and 5.42181 GHz, 32 to 31 5.43705 and 5.43716 GHz. The largest late
shift is -0.296 MHz in band 1 and 0.112 MHz in band 2.

Start-up gain (`make sizing`, code 0, VTUNE 1.0 V):

| corner | band 1 | band 2 |
|---|---|---|
| slow | 3.52 | 4.16 |
| slow_hot | 2.19 | 2.63 |
| tt | 3.22 | 3.70 |
| fast | 3.00 | 3.39 |

Band change (`make bandflip`, slow_hot, code 32, VTUNE 0.6 V, BAND raised
at 40 ns and lowered at 80 ns): band 1 reads 5.1369 GHz before and after,
band 2 5.4410 GHz (304 MHz up). The least envelope while the band changes
is 99.9% of the level before going to band 2 and 69.8% going back to band
1, where the switch closes across the tank. One coverage segment (8.5 ns)
after each change the carrier lies 0.005 and -0.002 MHz from its settled
value.

Budget (`make budget`): the band step is 30.72 fF extracted against
31.33 fF in the schematic (0.981); band 2's top 201.98 fF extracted and
148.11 fF in the schematic, band 1's 232.70 and 179.43 fF. The wiring is
40.41 fF differential and the sides 78.52 and 83.31 fF. The carries and the
loop are as in "Drawn core".

Model (`make model-tuning`, from the model, its parameters from block runs
at each corner):

| corner | band step | band 1 reaches | band 2 reaches | least overlap, band 1 / 2 |
|---|---|---|---|---|
| tt | 31.8 fF | 4.862 to 5.660 GHz | 5.095 to 6.036 GHz | 68.38 / 68.35% |
| slow | 34.9 fF | 4.774 to 5.633 GHz | 5.016 to 6.043 GHz | 64.37 / 64.33% |
| slow_hot | 35.8 fF | 4.769 to 5.624 GHz | 5.018 to 6.044 GHz | 63.75 / 63.71% |
| fast | 28.7 fF | 4.944 to 5.669 GHz | 5.163 to 6.006 GHz | 72.55 / 72.52% |

The model's band 2 sits 40 to 45 MHz above the transistors' at the top,
since it takes the band step between the carriers at code 32.

Crossings (`make crossings`, the start-up, coverage and buffer benches in
both bands and the detector bench at 5.25 and 5.95 GHz, at the crossings
that the locked corners lack; see Crossings for the corners):

| crossing, band | coverage reaches | gap | least overlap | buffer swing | start-up t90 |
|---|---|---|---|---|---|
| fast_low, 1 | 4.979 to 5.723 GHz | 0 | 73.56% | 575.7 mVpp | 10.10 ns |
| fast_low, 2 | 5.190 to 6.038 GHz | 0 | 73.32% | 596.3 mVpp | 9.55 ns |
| slow_fast_rc, 1 | 5.040 to 5.821 GHz | 0 | 70.35% | 500.5 mVpp | 13.97 ns |
| slow_fast_rc, 2 | 5.265 to 6.158 GHz | 0 | 70.12% | 553.5 mVpp | 13.39 ns |
| fast_slow_rc, 1 | 4.655 to 5.445 GHz | 0 | 64.80% | 739.2 mVpp | 8.36 ns |
| fast_slow_rc, 2 | 4.867 to 5.785 GHz | 114.5 MHz | 64.17% | 727.2 mVpp | 8.01 ns |

Band 2 misses its coverage at fast_slow_rc: with the MIM 10% heavy and the
transistors fast and cold at 1.32 V, its top falls to 5.785 GHz, 115 MHz
short of 5.90 GHz, and band 1's top falls to 5.445 GHz, 45 MHz above
5.40 GHz. At the locked corners the MIM is heavy only with slow transistors,
whose own capacitance is lighter. Band 2 would need about 9 fF less at its
top there, which neither the wiring nor the switch can give; a smaller coil
could, at the cost the plan names. It is listed in signoff/pending
(crossing-band2-top). Every other core row holds at every crossing in both
bands.

The detector bench at 5.25 GHz reads at the crossings as it did on the first
drawing (it holds no core): fast_low 0 stray steps; slow_fast_rc 3 stray
steps, the post failing on the hold below 155 mVpp; fast_slow_rc no release
up to 435 mVpp, the post failing, and a divided start at 587 mVpp. At
5.95 GHz fast_low has 1 stray step and divides, slow_fast_rc runs free
(21 stray steps, clk_div 1.03 to 1.12 GHz) and does not divide from a
553 mVpp start, and fast_slow_rc neither releases in the sweep nor divides
from a 574 mVpp start. These join divider-band2 in signoff/pending.

**The first divider stage cannot follow band 2's upper codes at slow_hot.**
The detector bench at band 2's top (`make detector`, carrier 5.95 GHz) reads
at fast 0 stray steps, release 412.3 and hold 307.9 mVpp, and a divided
start, but at slow_hot 16 stray steps, 7 of them with clk_div inside a
band's count, and no division from a 573 mVpp start: the first /2 stage runs
free, and clk_div sits at 633 to 652 MHz whenever the detector releases.
Runs of the same bench at slow_hot at 5.50, 5.70 and 5.85 GHz (`signoff sim
records/records.toml detector --at carrier=...`) show the stage divides at
5.50 GHz (2 stray steps, as in band 1) and runs free at 5.70 and 5.85 GHz.
At slow (ss, -40 C) at 5.95 GHz it divides only above 446 mVpp of LO, with
17 stray steps in the sweep, and divides from a 562 mVpp start; tt divides
cleanly at 5.95 GHz. The first stage's loads were set between fast and
slow_hot in band 1 (Corners and the review's repairs): 3.2 um loads lost
5.25 GHz at fast below 475 mVpp, 4.4 um ones lost slow_hot. One stage cannot
cover 4.75 to 6.05 GHz at every corner at this drive, so the count of band
2's codes above about 5.6 GHz is wrong on slow, hot parts. It is not
mended; signoff/pending lists it (divider-band2). A first stage whose loads
follow BAND, or more clock swing from the pre-amp, are the ways we see.

## Band 1's top through the divider

**The count was wrong at band 1's upper codes at slow_hot.** The whole
circuit at code 0 and VTUNE 1.0 V (extracted core, every control pin from a
kit buffer, IBIAS from an NMOS mirror, 2 pF at VTUNE, 2 ps step) read COUNT
68 against 70.93 at slow_hot (carrier 5.675 GHz), and COUNT 92 against 73.18 at
the slow_fast_rc crossing (5.854 GHz). The whole bench had run code 32 only,
at 5.17 GHz at slow_hot, and its 3 ps step read the carrier about 8 MHz low
and hid the fault: at 3 ps the same case counted within 0.84 of the carrier.
The whole bench now runs at 2 ps with those pin drives, and the row
count_whole_top holds code 0 at VTUNE 1.0 V at every corner; the records
hold it at the crossings (count_whole_top_crossings).

The test path alone (bias, buffer, pre-amp, div8 and converter from a
1.49 Vpp tank tone through 50 ohm a side, 80 fF of LO load, 80 ns at 2 ps,
scratch runs) showed where the first /2 stage gave up. At slow_hot it divided
by 8 at 5.60 GHz, only from 60 ns on at 5.64 GHz, and read 8.49 at 5.68 and
9.87 at 5.87 GHz; one of 8 mismatch samples read 8.72 at 5.60 GHz. At
slow_fast_rc it divided at 5.68 GHz and read 6.44 at 5.87 GHz. Two things
limited it at 1.08 V and 85 C. The pre-amp passed only about 280 mVpp of
the 580 mVpp LO to the first latch's clock at 5.6 GHz, and that latch's
tail mirror sat at 0.09 V, in triode.

Attempts, each on the test path at slow_hot and slow_fast_rc (carrier over
clk_div):

| change | slow_hot | slow_fast_rc | result |
|---|---|---|---|
| first-stage loads 3.2u at tail 18, or 3.1u at tail 22 | 10.33 and 8.50 at 5.64 GHz | | worse |
| first-stage hold pair 8u to 6u | 9.03 at 5.87 GHz | 5.02 at 5.68 GHz | worse |
| first stage without its tail mirror, clock level from an undegenerated replica | 10.01 at 5.68 GHz | 5.89 at 5.87 GHz | worse |
| first stage without its enable switch | 9.98 at 5.87 GHz | 6.36 at 5.87 GHz | no help |
| pre-amp at 1.5 and 2 times the current with shorter loads | 9.82 and 9.29 at 5.87 GHz | 6.60 and 8.00 at 5.87 GHz | not enough |
| clock level raised (replica degeneration 20u to 30u and 35u) with a larger pre-amp | divides to 5.95 GHz | divides to 6.0 GHz | left out: the detector's stray steps at slow_fast_rc went from 3 to 10 |
| pre-amp at twice the current and half the loads, third stage's clock pair 12u to 8u, offset resistor 40u to 50u | divides to 5.90 GHz | divides to 5.90 GHz | taken, with the offset resistor at 45u |

The raised clock level made the first latch faster at slow_fast_rc, where
the low-ohmic loads already make it fast, so at 5.25 GHz it needed 346 mVpp
of LO to divide against about 272 before. The bench that judged it was the
detector bench, and the change was left out.

The larger pre-amp (8u pair, 2.75u loads, 0.48 mA tail) gives the first
latch about 380 mVpp of clock at 5.9 GHz at slow_hot. Two more faults then
showed. In one mismatch sample at slow_fast_rc the third stage divided by 1.5
to 1.75 at a 1.4 GHz clock, already on the old design at 5.60 GHz: its 12u
clock pair loaded the coupling capacitors so that the clock reached only
about 0.39 Vpp. At 8u it divides in every sample. And at slow the detector
bench found a step near the release where the comparator sat between states
and left 190 mV of offset, under which the stronger clock made the first
stage toggle; with the offset resistor at 50u the stage stays static there.
At 50u the records then found the start at fast_slow_rc, whose 580 mVpp of
LO lies near the detector's release there, left 59 mV of offset and clk_div
neither static nor the LO / 8, where the old design had divided from
587 mVpp (the larger pre-amp loads the LO about 1% more). At 45u it leaves
47 mV there and divides, and slow keeps 0 stray steps (scratch runs), so the
resistor is 45u. It carries no current once the detector releases, so the
runs of the divider at full swing hold for any of the three values.

With these changes the test path divides by 8 at 4.65, 5.25, 5.70 and
5.90 GHz at tt, slow, slow_hot, fast and the three crossings, and in 8
mismatch samples at slow_hot at 5.75 GHz, at slow_fast_rc and tt at
5.90 GHz, and at fast_slow_rc at 4.65 GHz (scratch runs). At slow_hot one
sample of 8 reads 8.68 at 5.85 GHz, where the second stage is the limit,
170 MHz above band 1's top there. The pre-amp draws 0.594 mA at tt against
0.354 mA before (scratch run), and plan-preamp-current says so.

On the whole circuit (run C of the datasheet, the clean-clone run of
302576c) count_whole_top read 0.031, 0.136, 0.063 and 0.104 counts at tt,
slow, slow_hot and fast (5.682, 5.669, 5.675 and 5.672 GHz), and count_whole
0.611, 0.663, 0.572 and 0.129. The records at the crossings (`make
crossings`, a6d7cfe's divider) read 0.153, 0.184 and 0.298 counts at
fast_low, slow_fast_rc and fast_slow_rc (5.748, 5.855 and 5.464 GHz).

The detector records on the mended divider (`make detector` and the
detector runs of `make crossings`, commit 302576c's cells) read as before
or better. At 5.25 GHz: tt 0 stray steps, release 380.7 and hold 272.6 mVpp
(382.4 and 273.5 on the landed design); slow 0, 334.4 and 222.9; slow_hot 1
stray step (2 before), 362.8 and 256.9; fast 0, 413.3 and 308.7; fast_low 0,
378.7 and 343.5; slow_fast_rc 1 stray step (3 before), still held released
down to 155 mVpp; fast_slow_rc still no release up to 433 mVpp, and a
divided start from 580.6 mVpp. At 5.95 GHz, band 2's top: fast_low 0 stray
steps (1 before); slow_fast_rc 1, inside a band's count, and a divided start
from 548 mVpp, where the first stage ran free before (21 stray steps);
fast_slow_rc neither releases nor divides from a 565 mVpp start, as before;
and at slow_hot and fast, run with the offset resistor at 50u (a6d7cfe),
slow_hot still has 16 stray steps, 2 of them inside a band's count (7
before), and does not divide from its driven start, while fast has none
(release 411.0, hold 307.4 mVpp). The first stage now divides band 1's top
at every corner; band 2's top at slow_hot stays in divider-band2.

**The first CI with count_whole_top did not finish within its 2 hours.**
The clean-clone CI of commit a6d7cfe was stopped at 7200 s, in the sign-off.
A whole run at the 2 ps step costs about 35 CPU minutes (34.6 to 35.7 at tt
with codes 32 and 0 and at slow_hot with code 0, scratch runs), against
about 15.5 at 3 ps, and count_whole_top added four such runs as a project
row. signoff starts the project's rows only after every locked row has
started, and the planted faults after every row, so those four runs began
late and everything behind them waited. The whole bench is now a command
bench (benches/whole.py) that runs benches/whole.sp at code 32 and 0.6 V and
at code 0 and 1.0 V side by side, one ngspice process each, so both start
with the locked rows; count_whole_top reads its second point
(whole.count_error_top).

The clean-clone CI of that bench (commit 302576c, run here) then showed two
more faults. Every whole run took 139k timepoints where the 2 ps cap gives
107k: the tank noise source's 20 ps steps put a breakpoint every 20 ps. And
with eight whole processes, pulling's two and the core configuration's runs
on 8 cores, a whole run took 45 to 53 CPU minutes and up to 88 minutes of
wall time, and runs with 20- to 40-minute time-outs were stopped: startup_core
at slow in the core configuration, and in ours pulling's tone runs and the power bench (their logs end
mid-run). The whole bench
now starts the core with the 100 ps kick of the buffer and coverage benches
(the start from noise is the startup bench's), and every time-out is at
least three times its run's CPU time.

## CI time

The clean-clone CI of commit 00cebcb took 48 minutes (2887 s) on 8 cores and
about 306 run-minutes: in signoff/kultank.toml coverage 128, whole 62, buffer
38, pulling 18, deadcore 9, startup 8, lockrange 8, power 6, flow 2, counter
and phasenoise 1.5, and the planted faults 15 (startup 6.4, lockrange 3.4 on
three processes, counter 0.5); in signoff/core.toml about 10. signoff starts
the rows in the lock's order and then the project's own, so deadcore (a
project row) started 32 minutes in and ran alone for its last 5.5 minutes,
and the faults start only once every row is done, so the startup fault ends
the run alone.

Two cuts of the coverage bench's cost were tried on scratch copies at tt,
each against the bench as it is (600 s of CPU):

| change | CPU | effect on the figures |
|---|---|---|
| reltol 1e-3 in place of 1e-4 | 595 s | none; the 2 ps step bounds the run |
| 3 ps step in place of 2 ps | 413 s | every code read 7.2 to 10.3 MHz lower |

The step is what costs, and a longer one moves every carrier by several
MHz, so neither was taken. The plan's 30 minutes would need about 240
run-minutes in all, while the coverage rows alone (four corners and eight
locked mismatch samples) take 128, and every bench that holds the core pays
about 22 us per MOS per timepoint at a 2 to 3 ps step. CI therefore stays
near 48 minutes, and plan-ci-time stays listed.

Band 2's rows and the whole circuit at band 1's top have since raised the
cost. The landed CI of commit 1d8c94c took 3507 s. The CI of 302576c, run
here with the records' runs sharing the cores for its first half hour, was
stopped after 98 minutes without a verdict; its eight whole processes alone took about 390 CPU minutes (45 to
53 each, at 2 ps and starting from noise). With the kick start a whole run
takes 107,309 timepoints, and a deck took 34 CPU minutes at slow_hot and 40
at slow (run D of the datasheet, the four decks sharing the cores with other
runs for their first 35 minutes). The eight decks then come to about 300
CPU minutes, and the rest of CI took about 400 run-minutes in the earlier
runs, so the sign-off cannot end much under 90 minutes on 8 cores. That
commit was not run through CI in full.

**The CI of 9898c87 ran past 7200 s as well.** The whole bench was then cut
back (commit fd67f36). Code 32 runs at a 3 ps step again, as in the landed
1d8c94c: at 5.2 GHz the first divider stage has over 0.3 GHz in hand, and
the step puts the carrier about 10 MHz low (5.221 GHz at tt against 5.231 at
2 ps in run C), which no row at code 32 comes near. Band 1's top keeps the
2 ps step and runs in CI at slow_hot alone, where the first stage is slowest
and where the fault showed. Its other corners are the records' row
count_whole_top_corners (`make whole-top`); run C read 0.031, 0.136 and
0.104 counts there. A 3 ps deck took 21 to 24 CPU minutes and the 2 ps top
30.5 in the clean-clone run of fd67f36 (run E of the datasheet), which ended
SIGNOFF PASS on both configurations but took 7397 s: the spec rows 6296 s,
the planted faults 1057 s, with our scratch runs on the cores for its last
40 minutes.

Run E also showed where the time goes. Every run that holds the core costs
about 13 ms per timepoint (81% of it the devices' evaluation, 2.9 Newton
iterations a point), so a 200 ns coverage run at 2 ps is 22 CPU minutes
even with few others beside it, and the 16 coverage runs alone are about
350 CPU minutes. signoff starts the project's rows only once every locked
run has started, so band 2's four coverage runs started 75 minutes in, and
the dead-core run beside them ran alone until 108 minutes; the planted
faults then rerun the start-up bench (about 12 CPU minutes) at the end.
These changes were tried after run E:

| change | effect | taken |
|---|---|---|
| the dead-core run's step cap from 3 to 10 ps | 54k timepoints against 71k, COUNT 0 and PASS 0 at tt (`signoff sim`); a first stage running free toggles near 2.4 GHz, 40 points a period | yes |
| the coverage bench as a command running both bands side by side at each corner, band 1 alone in a sample (commit 6ee399e) | the ranges of both bands and of sample 1 at tt equal the deck bench's to the Hz, but its clean-clone CI put 13 ngspice processes on the 8 cores for the first hour, each coverage run then took 25 to 27 CPU minutes against 21 to 22, and 54 minutes in it projected past 7200 s, so it was stopped | no, reverted |
| START at 10 ns in place of 15, the whole run to 204 ns | DONE never rose: the REF_CLK reset synchroniser releases at 21.2 ns, so START is first sampled at 31.2 ns whatever its edge before that, and the gate still opens at 71 ns | no |
| the trapezoidal rule at a 4 ps cap in the coverage bench, tt only | 695 s of CPU for 50,468 timepoints, about half the 2 ps gear run (about 13 ms a point in both); every code's range within 0.23 MHz of run E's, least overlap 67.59% against 67.55% | not yet: the other corners, the samples and the other benches were not run this way |
| abstol 1e-10 in place of 1e-12 | 22% fewer iterations over the whole circuit's first 6 ns, start-up figures unchanged (t90 14.485 ns, dip 91.45%), but 4% over 40 ns of a coverage run, where the core has settled | no |

Run E with the dead-core change alone would have ended its spec rows with
band 2's coverage, at about 97 minutes, and with the start-up fault's rerun
about 110 minutes in. That is inside 7200 s by a small margin, and the final
commit has not been through a clean-clone CI of its own: run E is its CI but
for the dead-core step. plan-ci-time stays listed.
