Design review
=============

The plan was reviewed before any circuit was drawn. Each reading worked a
concrete case through the plan and reported only faults that it could show.
The table keeps each fault, how bad it was, what we changed, and the test or
run that now covers it. A second reading of the plan later added the cases
numbered R1 and R2. The first cut was then read and its shortest benches
rerun, which gave rows 12 to 16, and a fresh reading of the plan's new parts
(core layout, model, budgets) gave rows 17 to 21. Once the core was drawn, a
fresh reading of the specification, the plan and a list of the drawing's
departures from the plan gave rows D1 to D6; it read no sources and ran
nothing, and its estimates are its own. The plan's section on the second band
was then read by one fresh reviewer, which gave rows 22 to 24, and a read of
the landed design with one timed run gave rows 25 and 26. Row 27 came from
the whole circuit run at band 1's highest carrier.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At slow (1.08 V, -40 C) a fully DC-coupled complementary pair under a
       150 mV header needs Vgs + Vsg below 0.93 V, and a pair with enough gm
       loads the tank with 0.44 to 0.56 pF, more than the whole tank at
       5.40 GHz.
     - blocker
     - NMOS pair cross-coupled at DC, PMOS pair cross-coupled through
       cap_cmim with its gates biased at vgp through rhigh, L = 0.13 um.
       The pair is sized from a run at slow and slow_hot before the bank.
     - Pair sizing run, in the design notes; startup row; coverage rows at
       every corner.
   * - 2
     - The CPU budget was half of the plan's own table, and single runs cost
       three to eight times their budget (power with the counter's cells
       as transistors was about 44 minutes).
     - blocker
     - Budgets counted as runs times cost at 22 us per MOS per timepoint.
       Coverage measures 20 codes (each carry at its lowest and highest
       code). Power is a command bench of two runs. The full sweep is a make
       target.
     - The design notes' budgets by run on the extracted core: the
       clean-clone run of commit 9b541d1 used about 326 run-minutes and 51
       minutes on 8 cores, over the plan's 230 and 30, and stays listed in
       signoff/pending (plan-ci-time). .ci/run prints its wall time. The full
       sweep is a make target (``make fullsweep``).
   * - 3
     - A row with mismatch samples runs them at tt only, so the coverage rows
       never ran at slow or fast.
     - major
     - Each coverage figure has a row at every corner and a row with eight
       samples.
     - Locked rows coverage_gap, coverage_gap_mismatch, code_overlap and
       code_overlap_mismatch. Clean-clone run of commit 9b541d1, extracted
       core: gap 0 MHz at all four corners and in all 8 samples; least
       overlap 61.83% at slow_hot and 65.02% over the samples.
   * - 4
     - One aggressor tone 20 MHz from the loop lands 1.4 or 41 MHz from the
       clover, whose carrier sits lower, so the rejection measures the bench
       and not the coil.
     - major
     - The loop has the clover's joints and four equal segments, and each VCO
       gets its own tone 20 MHz above its own measured carrier, at one source
       level.
     - Pulling bench, which prints both free-running carriers and both tones.
       Clean-clone run of commit 9b541d1 at tt: carriers 5.1959 GHz
       (clover) and 5.1974 GHz (loop), tones 5.2159 and 5.2174 GHz, beats
       19.06 and 15.38 MHz, rejection 39.80 dB.
   * - 5
     - After a good count a dead oscillator returns the stale count with
       PASS = 1. Clearing on the gate's first clk_div edge loses a count, and
       a saturated count passes when COUNT_MAX is all ones.
     - major
     - START clears the capture and asserts an asynchronous clear of the
       clk_div count, released before the gate opens. Counting starts on the
       first synchronised gate edge. An acknowledge returns. PASS needs the
       acknowledge, no saturation and the limits.
     - The counter bench (41 cases in Icarus, signoff sim at tt on commit
       8882f17): fractional counts .1 and .9 at ten phases each, the
       oscillator dying after a good count (held low, held high, and within
       a gate), and a saturated count with COUNT_MAX all ones, which reads
       PASS 0. failures 0, count_error 0.9. The planted logic fault (PASS
       without the saturation flag) is caught by logic_failures. count_whole
       row.
   * - 6
     - The LO common mode (about 0.96 V) leaves the first latch's clock pair
       0.04 V at the crossing, with no margin at 6.0 GHz.
     - major
     - An always-on CML pre-amp between the LO and the divider sets the
       first latch's own clock common mode.
     - First-stage sensitivity run at 6.0 GHz with the buffer's load, in the
       design notes: 5.2 dB of margin at slow_hot, 7.0 dB at fast, 9.4 dB at
       tt. Whole bench at fast.
   * - 7
     - Turning the first divider stage on adds about 25 fF to the LO and moves
       the carrier about 8 MHz, 80 counts at WINDOW = 4095.
     - minor
     - The pre-amp of fault 6 stays on in both modes.
     - Buffer bench, which runs each TEST_EN state at codes 0 and 63 and
       prints both swings and the carrier shift: 0.110 MHz at tt and at most
       0.291 MHz (slow_hot) in the clean-clone run of commit 9b541d1, under
       3 counts at WINDOW = 4095.
   * - 8
     - vbp settles in 24 to 89 ns from IBIAS alone, and a TRIM step from 7 to
       8 lifts vbp about 0.3 V and stops the LO for 10 to 20 ns.
     - major
     - vbp from a 160 uA diode fed by an 8x mirror of IBIAS. Each slice's
       TRIM switch sits in series with its drain.
     - Startup bench at slow, with the TRIM step from 7 to 8 and the least
       envelope after it: t90 13.87 ns on the extracted core, and the
       envelope no lower than 92.9% of its level before the step, in the
       clean-clone run of commit 9b541d1.
   * - 9
     - Rppd bias of the bank's bottom plates takes about 1.4 mS from the tank
       at code 0, so Rp falls to about 450 ohm and the start-up gain at
       slow_hot to about 1.
     - major
     - Bottom plates pulled by minimum-width long-channel MOS. Start-up gain
       sized at code 0, slow_hot.
     - Coverage bench at slow_hot, which starts at code 0; pair sizing run
       at code 0, slow_hot.
   * - 10
     - Eight REF_CLK periods at 40 MHz give a gate of 49 to 66 counts, so the
       band spans two counts and the whole run cannot resolve it.
     - major
     - The whole run shows that the chain counts right against the
       frequency measured between the gate edges, with REF_CLK at 100 MHz
       and a 10-period gate. Band and trim resolution belong to the logic
       bench at tester windows.
     - count_whole row; the counter bench's tester windows (REF_CLK 50 MHz,
       WINDOW 4095, limits 52723 and 54771, carriers 1.5 counts inside and
       outside each band edge) under count_logic.
   * - 11
     - At 800 MHz on the slow Liberty a nibble counter with a registered
       carry has -0.16 ns of slack, and COUNT to PASS across the clocks about
       -0.8 ns.
     - major
     - A 2-bit prescaler and registered carries; COUNT is captured into
       REF_CLK flops before the compare, under a maximum delay that ignores
       clock latency (OpenSTA has no -datapath_only) equal to the fixed
       wait of 20 ns.
     - The flow bench on the routed counter (signoff sim at tt on commit
       8882f17): worst slack 0.1048 ns at the slow Liberty (setup 0.1612 ns
       on the clk_div clears) and 0.1103 ns at the fast, with 5% derate, no
       route violations; rows slack_slow, slack_fast and route_violations.
   * - R1
     - With a dead core and TEST_EN high, the pre-amp's outputs are balanced,
       the first /2 stage has no differential clock, and its two latches form
       a ring that oscillates, so the counter can return a plausible COUNT
       and PASS = 1.
     - major
     - The pre-amp carries an LO detector: a weak-inversion pair coupled off
       the LO against an idle replica on a larger load. With no LO it steers
       20 uA through an rppd between the first latch's clock bias lines,
       which holds that clock about 0.35 V apart, so the divider stops in one
       state. With an LO the current moves to the other side and the offset
       is gone.
     - Deadcore bench (tank shorted by a wide NMOS, IBIAS and TEST_EN on,
       limits 1 to 4095), rows dead_core_count and dead_core_pass at tt:
       COUNT 0 and PASS 0. A scratch run with the detector's offset shorted
       showed the case: the first stage rang at 2.8 to 3.5 GHz at tt, slow
       and fast, and clk_div at 700 to 875 MHz. The design notes have both.
   * - R2
     - Coverage, overlap, start-up and buffer rows can pass on the schematic
       core while the specification wants them extracted. A carry step 2.5%
       larger from wiring takes the overlap from about 60% to 28%.
     - major
     - The core is drawn and these rows run on its extraction, at all their
       corners and samples.
     - signoff/core.toml (DRC, LVS, the extraction, startup_core) and the
       layout key of vco_core in signoff/kultank.toml; the README marks each
       figure schematic or extracted.
   * - 12
     - The coverage bench read code 0 at slow_hot from 11.2 ns, while the
       core was still starting about 12 ns after the supply ramp, so the
       worst overlap was that of a growing tank (34.81% at codes 0-1; with
       mismatch 10.5 to 43.5%).
     - major
     - A 30 ns lead at code 0 before the first read. The post refuses any
       read whose carrier moves by more than 1 MHz across its window or
       whose envelope moves by more than 5%, and names it.
     - tests/test_coverage_post.py (growing envelope, drifting carrier,
       missing file). Coverage rows on the extracted core; the coverage
       mismatch run at slow_hot in the design notes.
   * - 13
     - An off bank unit had no DC level: its plates crept up in weak
       inversion, so a code's frequency depended on when it was set
       (5.7 MHz between 1.2-3 ns and 200-240 ns after the 31 to 32 step at
       slow_hot, still rising).
     - major
     - A linear PMOS pull (0.15/1 um, gate VSS) holds each off plate at VDD.
     - Late-read run at slow_hot on the extracted core (``make lateread``):
       the carrier at the coverage read and 300 ns later differ by 0.36 and
       0.76 MHz for the two steps. Full sweep (``make fullsweep``): every
       code within 1 MHz of the coverage bench at tt, slow_hot and fast.
   * - 14
     - The LO detector applied its offset gradually between about 220 and
       330 mVpp of LO, so the divider could free-run in band (666 MHz at
       slow_hot with 280 mVpp).
     - major
     - A comparator with hysteresis steering all of its current, and the
       first divider stage's loads lengthened to 3.8u so that it follows the
       LO wherever the detector releases.
     - Detector bench (``make detector``, ``make crossings``) and the
       project's detector rows in the records configuration: no stray step
       at tt, slow, fast and fast_low; 2 at slow_hot (release 362 and hold
       256 mVpp, each decided inside its step's read window) and 3 at
       slow_fast_rc, and at fast_slow_rc no release below 435 mVpp. These
       stay listed in signoff/pending (detector-crossings). Deadcore rows.
   * - 15
     - Pulling, the longest run, started 9 minutes into CI and set its end.
     - minor
     - The locked rows put pulling first; the pulling bench integrates by
       the trapezoidal rule at 10 ps, which reads the carrier as the landed
       gear at 5 ps did and costs 36% less.
     - .ci/run's printed wall time; budgets by run in the design notes.
   * - 16
     - Each cml_latch drew its QN load 2% long so that a noiseless run left
       the balanced state: a product asymmetry for a simulator.
     - minor
     - Equal loads. The whole, deadcore, power and detector benches kick
       every latch once VBN is up.
     - Whole bench at every corner; deadcore rows.
   * - 17
     - The plan allowed 1% on the extracted 32:31 carry from a tt figure; at
       slow_hot 1% more on bit 5 takes the overlap from about 41% to 22%.
     - major
     - One drawn unit at every site, every bit line passing each site alike,
       bits placed about the array's centre, screens between neighbouring
       plates. Carries are printed from the extraction.
     - ``make budget`` (carries within 0.66% of the schematic, relative to
       the mean step; two miss 0.5% by up to 0.16%). Overlap rows on the
       extracted core and the coverage mismatch run at slow_hot.
   * - 18
     - The bank's off-state target (a level that settles in 3 ns for under
       1 uS a unit) could not be met by any linear pull.
     - major
     - The trade is the designer's: the pull settles in 2.5 ns at slow_hot
       for 3.1 uS a unit, the coverage bench reads 3.5 ns after a code
       step (the tail is slowest at slow), and the loss is in the start-up sizing (gain 2.36 at code 0,
       slow_hot, on the extracted core, against the plan's 2.5).
     - Sizing and late-read runs in the design notes; startup and coverage
       rows.
   * - 19
     - One tone makes the model's lock range ill-conditioned: 2 MHz of
       carrier creep gives +20.6%.
     - major
     - Two tones, above and below the carrier, solved together.
     - The lockrange bench (signoff sim at tt on commit 376da62): beats
       15.72 and -17.32 MHz, solved carrier 5.1982 GHz against 5.1975 GHz
       from the free run, lock range 11.26 MHz on transistors and 10.82 MHz
       from the model, error 3.91%. The upper tone alone would give
       12.37 MHz, +9.8%.
   * - 20
     - Magic writes every finger as a device, so the extracted core could
       cost twice the schematic in every bench.
     - major
     - Our own extraction joins the fingers of each schematic device;
       dummies hold no MOS and are dropped.
     - layout/extract.py: the own netlist has the schematic's 482 devices;
       signoff checks it against the schematic and Magic's capacitance.
       Budgets by run in the design notes.
   * - 21
     - The model's circuit fault could not be caught by the lock-range row,
       which compares two figures of the same faulted circuit.
     - major
     - The lock-range bench also prints the model's gap and overlap over all
       64 codes, held to the coverage limits; the model fault aims there.
     - Rows model_coverage_gap and model_code_overlap (0 MHz and 68.12% at
       tt, commit 376da62). The planted fault clover_lobe_unit.patch (one
       lobe typed 0.76875p) takes L to 2.230 nH and code 32 to 6.068 GHz,
       and model_coverage_gap misses by 300 MHz (signoff sim on a patched
       copy).
   * - 22
     - Band 2's top sits lowest at fast, where the plan left about 6 MHz:
       without the fixed capacitor's MIM, which is 10% low at fast, the rest
       of the tank is 2.8 fF heavier there, so a wiring cut 0.5 fF short of
       plan fails coverage_gap_band2 once mismatch and the transient's read
       are counted.
     - major
     - Band 2's top sized at fast: the redraw cut the tank wiring from 50.9
       to 40.5 fF differential, and the band switch was narrowed to 17.5 um,
       since the cut fell 3.7 fF short (with the switch at the bank unit's
       density the top read 5.926 GHz at fast). The core's capacitance at
       band 2's top is 201.98 fF at tt (tankcap, extracted).
     - Rows coverage_gap_band2 and code_overlap_band2 at every corner;
       coverage in band 2 at fast before CI (top 5.964 GHz); the band-2
       mismatch record at fast (``make coverage-mismatch``), in the design
       notes.
   * - 23
     - The band switch cannot give 10 fF off and under 2% of the tank's loss
       at once: at the bank unit's density it loses 31 uS at tt and 53 uS
       at slow_hot at code 0.
     - major
     - The trade went the other way, to less off capacitance: the switch is
       17.5 um, Q about 22 at tt and 14.5 at slow_hot, 92 uS at slow_hot.
       Its loss is in the start-up sizing (gain 2.19 at code 0, slow_hot,
       band 1, against 2.36 before) and the buffer's swing. Listed in
       signoff/pending (plan-band-switch, plan-startup-gain).
     - Rows startup and startup_band2 at slow, buffer_swing at every corner;
       the sizing record in both bands (``make sizing``).
   * - 24
     - A band-2 pulling row of its own would start about 32 minutes into CI,
       behind every locked row, and end CI near 61 minutes; both tones in
       one deck would pass the bench's 40-minute limit.
     - minor
     - Pulling is a command bench that runs the band-1 and band-2 decks side
       by side, one ngspice process each, from the start of CI.
     - The pulling bench's figures in both bands (spur_rejection,
       spur_rejection_band2, single_loop_unlocked and its band-2 row); CI's
       printed wall time.
   * - 25
     - Band 2 cannot be paid for by trimming the extracted wiring: the cost
       is the devices' evaluation, and band 2 at every corner and with 8
       samples would add about 200 run-minutes.
     - minor
     - Band 2's rows run at every corner in CI; its mismatch run is a
       recorded make target at fast. Band 2's coverage rows come first among
       the project's rows.
     - CI's printed wall time and the design notes' budget table.
   * - 26
     - The tank lines' loop, in series with the tank and not cancelled like
       the lobes, was not quantified.
     - minor
     - ``make budget`` prints the loop's area and its mutual inductance to
       the aggressor in the uniform field that gives a lobe k = 0.02:
       388 um2 and 0.067 pH, 7.7% of the clover's net 0.866 pH, so the
       trunks are not crossed. They run 10 um apart over the pair.
     - The budget record; spur_rejection and spur_rejection_band2. The loop
       is in no simulation (signoff/pending, core-tank-loop).
   * - 27
     - At slow_hot, code 0 and VTUNE 1.0 V, the first /2 stopped following
       near 5.65 GHz: COUNT 68 against 70.93.
     - major
     - Pre-amp at twice the current; third stage's clock pair 8u; offset
       resistor 45u.
     - Row count_whole_top at slow_hot in CI; count_whole_top_corners (tt,
       slow, fast) and count_whole_top_crossings in the records.
   * - D1
     - The bank has no ring of dummy capacitors and its 64th site is empty,
       so edge etch and density errors fall on the edge units; a systematic
       1% on bit 5 moves the 31-32 carry by about 0.3 step.
     - moderate
     - None yet: there is no room for the ring inside 120 um. A dummy unit
       without MOS at the 64th site fits.
     - Not covered: a coverage run with the edge units scaled is not built.
       Listed in signoff/pending (core-bank-ring).
   * - D2
     - The tank lines run on Metal5 11 um apart down the bank, an open loop
       in series with the tank that the amplifier's field threads without
       cancellation, and their resistance is not extracted.
     - serious
     - None yet. Crossing the lines at mid-array halves the loop; the
       pulling bench would need the loop's coupling to the aggressor.
     - Not covered: extraction is capacitance only and the pulling bench
       couples the aggressor to the coil alone. Listed in signoff/pending
       (core-tank-loop).
   * - D3
     - The tank wiring (50.9 fF differential) used up most of the fixed
       capacitor, and the sides differ by 5.7 fF.
     - moderate
     - Fixed capacitor re-sized from 4.65 to 2.9 um a half; the band is
       centred on the extracted core.
     - ``make budget``; coverage rows on the extracted core. The imbalance is
       not mended and is listed in signoff/pending (core-tank-wiring).
   * - D4
     - Every extracted step is 11% smaller than the schematic's, which
       shrinks the band and its margin at the crossings with the passives
       opposite the transistors.
     - moderate
     - None needed if the crossings hold the band.
     - Crossings in the design notes: coverage at slow_fast_rc and
       fast_slow_rc on the extracted core.
   * - D5
     - The plate pulls (3.1 uS a unit) take about 195 uS at code 0 and cut
       the swing there, most at slow_hot.
     - minor
     - None: the buffer bench reads codes 0 and 63.
     - buffer_swing row at slow_hot on the extracted core; start-up gain
       2.36 at code 0, slow_hot, against the plan's 2.5, listed in
       signoff/pending (plan-startup-gain).
   * - D6
     - The detector is a positive-feedback block that was not in the plan:
       if it holds above the smallest LO, a running core counts 0.
     - moderate
     - Hysteresis below the first stage's sensitivity; release below the
       least LO swing at every corner.
     - Detector bench (``make detector``) and the crossings; the bias table
       of the design notes gives its start-up.
