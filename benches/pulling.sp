* kultank pulling by the amplifier coil, clover against single loop

* the VCO's upper levels, above the drawn core
.include $ROOT/cells/vco.spice
.include $ROOT/cells/kultank.spice
.include $ROOT/cells/kultank_loop.spice

* The two VCOs sit in one netlist with their own supplies, pins and
* aggressor sources, so each transient runs both. The first run measures
* each free-running carrier, the second drives each aggressor coil with
* its own tone 20 MHz above that carrier at one source level.

.param agg_amp=0
.param tone_clover=5.27e9
.param tone_loop=5.27e9
.param vtune_nom=0.6

* supplies, per VCO
Vsc supc 0 pwl(0 0 1n {vdd})
Rsc supc vddc 0.2
Vdc supdc 0 pwl(0 0 1n {vddd})
Rdc supdc vdddc 0.2
Vsl supl 0 pwl(0 0 1n {vdd})
Rsl supl vddl 0.2
Vdl supdl 0 pwl(0 0 1n {vddd})
Rdl supdl vdddl 0.2

* bias current, drawn out of IBIAS
Ibc ibc 0 20u
Rbc ibc 0 1meg
Ibl ibl 0 20u
Rbl ibl 0 1meg

* controls: nominal code 32, TRIM 8, test path off
Vtune vt0 0 {vtune_nom}
Rtc vt0 vtc 1k
Rtl vt0 vtl 1k
Vhi hi0 0 pwl(0 0 1n {vdd})
Rhic hi0 hic 1k
Rhil hi0 hil 1k
Rloc 0 loc 1k
Rlol 0 lol 1k

* aggressor, 1 nH coil driven through 50 ohm
Vac ac0 0 sin(0 {agg_amp} {tone_clover})
Rac ac0 aggpc 50
Val al0 0 sin(0 {agg_amp} {tone_loop})
Ral al0 aggpl 50

* start-up kick
* One short pulse replaces the noise source of the startup bench, whose
* breakpoints every few picoseconds would triple the cost of this long run.
Ikc 0 xc.tankp pulse(0 50u 2n 20p 20p 100p 1)
Ikl 0 xl.tankp pulse(0 50u 2n 20p 20p 100p 1)

Xc aggpc 0 vtc loc loc loc loc loc hic loc loc loc loc hic ibc loc lopc lonc clkc vddc vdddc 0 kultank
Xl aggpl 0 vtl lol lol lol lol lol hil lol lol lol lol hil ibl lol lopl lonl clkl vddl vdddl 0 kultank_loop

* mixer load, counter input
Xmpc lopc 0 cap_cmim w=7.3u l=7.3u
Xmnc lonc 0 cap_cmim w=7.3u l=7.3u
Xmpl lopl 0 cap_cmim w=7.3u l=7.3u
Xmnl lonl 0 cap_cmim w=7.3u l=7.3u
Xkc clkc 0 cparasitic c=4f
Xkl clkl 0 cparasitic c=4f

* Both VCOs run 480 ns, so this bench alone relaxes reltol to the ngspice
* default and integrates by the trapezoidal rule at 10 ps steps. Gear at
* 5 ps reads the carrier about 46 MHz low, trap at 10 ps about 49 MHz low,
* in 30 ns runs at tt, and trap at 10 ps takes 36% less time. Both runs of
* the bench use the same step, so the tone still sits 20 MHz from the
* carrier that the same integration gives.
.options reltol=1e-3 method=trap

.save v(lopc) v(lonc) v(lopl) v(lonl)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* free-running carriers
tran 10p 40n 0 10p
let lo_clover = v(lopc) - v(lonc)
let lo_loop = v(lopl) - v(lonl)
meas tran per_clover trig lo_clover val=0 td=25n rise=1 targ lo_clover val=0 td=25n rise=51
meas tran per_loop trig lo_loop val=0 td=25n rise=1 targ lo_loop val=0 td=25n rise=51
if per_clover <= 0 or per_loop <= 0
  echo "pulling_error = 1"
  quit 1
end
let free_clover = 50 / per_clover
let free_loop = 50 / per_loop

* each VCO with its own tone
let tone_c = free_clover + 20e6
let tone_l = free_loop + 20e6
echo "free_clover_hz = $&free_clover"
echo "free_loop_hz = $&free_loop"
echo "tone_clover_hz = $&tone_c"
echo "tone_loop_hz = $&tone_l"
alterparam tone_clover = $&tone_c
alterparam tone_loop = $&tone_l
alterparam agg_amp = 0.1
reset
tran 10p 440n 0 10p
let lo_clover = v(lopc) - v(lonc)
let lo_loop = v(lopl) - v(lonl)
wrdata pulled.data lo_clover lo_loop
.endc
.end
