kultank phase noise at 1 MHz, Leeson estimate from .noise and the tank

* The estimate is LTI: the tank's equivalent noise current from .noise at the
* operating point, the swing and frequency from a short transient, and the
* tank's capacitance from the slope of its susceptance give
*   L(1 MHz) = i_n^2 / (4 C^2 V^2 (2 pi 1 MHz)^2),
* which is Leeson's formula with F = i_n^2 Rp / 4kT and Q = 2 pi f0 C Rp.
* The 1/f noise of the 0.13 um pair is not upconverted in this estimate.

* KLU gives wrong .noise results, so the sparse solver is asked for.
.options sparse

* supplies and bias at DC, so .noise sees the operating point
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 0.2
ibias ibias 0 20u
rbias ibias 0 1meg

* nominal code 32 at 0.6 V, TRIM = 8
rbank0 0 bank0 1k
rbank1 0 bank1 1k
rbank2 0 bank2 1k
rbank3 0 bank3 1k
rbank4 0 bank4 1k
rbank5 vdd bank5 1k

* BAND, low for band 1
.param band = 0
vband band_source 0 {band * vdd}
rband band_source band 1k

rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 vdd trim3 1k
vtune tune_source 0 0.6
rtune tune_source vtune 1k

* core, bias and coil
xcore tankp tankn vtune bank0 bank1 bank2 bank3 bank4 bank5 band trim0 trim1 trim2 trim3
+ vbp vgp vdd 0 vco_core
xbias ibias vbp vbn vgp vdd 0 bias
xcoil tankp tankn aggp 0 clover
ragg aggp 0 50

* LO buffer into the mixer, 80 fF per side
xbuffer tankp tankn lo_p lo_n vbn vdd 0 lo_buffer
xmix_p lo_p 0 cap_cmim w=7.3u l=7.3u
xmix_n lo_n 0 cap_cmim w=7.3u l=7.3u

* divider pre-amp, always on
xpreamp lo_p lo_n pre_p pre_n vbn vdd 0 div_preamp

* wiring between the blocks, as in the vco cell
xw_tankp tankp 0 cparasitic c=10f
xw_tankn tankn 0 cparasitic c=10f
xw_lop lo_p 0 cparasitic c=10f
xw_lon lo_n 0 cparasitic c=10f
xw_vbp vbp 0 cparasitic c=15f
xw_vgp vgp 0 cparasitic c=15f
xw_prep pre_p 0 cparasitic c=5f
xw_pren pre_n 0 cparasitic c=5f
xw_vbn vbn 0 cparasitic c=60f

* noise reference across the tank, and a 100 ps kick for the transient
iref tankn tankp dc 0 ac 1 pwl(0 0 0.5n 0 0.55n 10u 0.6n 0)

* poly resistors alone, to show that they make noise in .noise
itest_ppd 0 test_ppd dc 0 ac 1
xtest_ppd test_ppd 0 0 rppd w=1u l=3.3u
itest_high 0 test_high dc 0 ac 1
xtest_high test_high 0 0 rhigh w=0.5u l=0.3u

.save v(tankp) v(tankn) v(test_ppd) v(test_high)

.control
altermod d.xcore.xvar.xv.dsubw tlevc=1
* Each analysis opens a new plot, so results are carried as variables.
set kt4 = 1.65761e-20

* swing and frequency
tran 2p 14n 0 2p
let tank = v(tankp) - v(tankn)
meas tran period trig tank val=0 rise=2 td=10n targ tank val=0 rise=17 td=10n
meas tran swing pp tank from=11n to=14n
if length(period) = 1 and length(swing) = 1
  let value = 15 / period
  set f0 = $&value
  set swing = $&swing
else
  echo "phasenoise failed: the core did not oscillate"
  quit 1
end

* The small-signal analyses need every vector that .save left out.
save all

* poly resistors against 4kTR at 27 C (kt4 above)
op
ac lin 1 1e6 1e6
let value = real(v(test_ppd))
set r_ppd = $&value
let value = real(v(test_high))
set r_high = $&value
noise v(test_ppd) itest_ppd lin 1 1e9 1e9
let value = onoise_spectrum / sqrt($kt4 * $r_ppd)
set ratio_ppd = $&value
noise v(test_high) itest_high lin 1 1e9 1e9
let value = onoise_spectrum / sqrt($kt4 * $r_high)
set ratio_high = $&value
echo "rppd noise is $ratio_ppd of 4kTR, rhigh $ratio_high"
if $ratio_ppd < 0.8 or $ratio_ppd > 1.25 or $ratio_high < 0.8 or $ratio_high > 1.25
  echo "phasenoise failed: a poly resistor is silent in .noise"
  quit 1
end

* tank capacitance from the susceptance slope, noise at f0
let value = $f0 - 10e6
set f1 = $&value
let value = $f0 + 10e6
set f2 = $&value
ac lin 3 $f1 $f2
let y = 1 / (v(tankp) - v(tankn))
let value = (imag(y[2]) - imag(y[0])) / (2 * 2 * pi * ($f2 - $f1))
set c_tank = $&value
noise v(tankp, tankn) iref lin 1 $f0 $f0
let value = inoise_spectrum
set current_noise = $&value

* tank loss for Q and F: the pair is scaled to nothing, so only the passive
* parts and the buffer load the tank
alter @n.xcore.xpair.xmn1.nsg13_lv_nmos[mult] = 1e-6
alter @n.xcore.xpair.xmn2.nsg13_lv_nmos[mult] = 1e-6
alter @n.xcore.xpair.xmp1.nsg13_lv_pmos[mult] = 1e-6
alter @n.xcore.xpair.xmp2.nsg13_lv_pmos[mult] = 1e-6
op
ac lin 1 $f0 $f0
let value = real(1 / (v(tankp) - v(tankn)))
set g_tank = $&value
let q_tank = 2 * pi * $f0 * $c_tank / $g_tank
let noise_factor = $current_noise^2 / ($kt4 * $g_tank)
let pn = 10 * log10($current_noise^2 / (4 * $c_tank^2 * ($swing / 2)^2 * (2 * pi * 1e6)^2))
echo "estimate: f0 $f0 Hz, swing $swing Vpp, C $c_tank F, noise $current_noise A/rtHz"
echo "estimate: tank Q $&q_tank, noise factor $&noise_factor"
echo "pn_1mhz_dbc = $&pn"
.endc
.end
