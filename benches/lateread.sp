kultank late read: the carrier after a carry step, early and 300 ns later

* The core settles at the first code, steps to the second at 40 ns, and
* holds it for 310 ns. A second run takes the step the other way. Both at
* VTUNE 0.2 V, with the core's bias, LO buffer and divider pre-amp.
.param first = 31
.param second = 32
.param step = 40n

* supplies and bias, 1 ns ramp
vsupply supply_source 0 pwl(0 0 1n {vdd})
rsupply supply_source vdd 0.2
ibias ibias 0 pwl(0 0 1n 20u)
rbias ibias 0 1meg

* TRIM = 8
vhigh high_source 0 pwl(0 0 1n {vdd})
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 high_source trim3 1k

* code step with 100 ps edges
.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
vbank0 bank0_source 0 pwl(0 0 1n {bit(first, 0) * vdd} {step} {bit(first, 0) * vdd} {step + 100p} {bit(second, 0) * vdd})
vbank1 bank1_source 0 pwl(0 0 1n {bit(first, 1) * vdd} {step} {bit(first, 1) * vdd} {step + 100p} {bit(second, 1) * vdd})
vbank2 bank2_source 0 pwl(0 0 1n {bit(first, 2) * vdd} {step} {bit(first, 2) * vdd} {step + 100p} {bit(second, 2) * vdd})
vbank3 bank3_source 0 pwl(0 0 1n {bit(first, 3) * vdd} {step} {bit(first, 3) * vdd} {step + 100p} {bit(second, 3) * vdd})
vbank4 bank4_source 0 pwl(0 0 1n {bit(first, 4) * vdd} {step} {bit(first, 4) * vdd} {step + 100p} {bit(second, 4) * vdd})
vbank5 bank5_source 0 pwl(0 0 1n {bit(first, 5) * vdd} {step} {bit(first, 5) * vdd} {step + 100p} {bit(second, 5) * vdd})
rbank0 bank0_source bank0 1k
rbank1 bank1_source bank1 1k
rbank2 bank2_source bank2 1k
rbank3 bank3_source bank3 1k
rbank4 bank4_source bank4 1k
rbank5 bank5_source bank5 1k

* BAND, low for band 1
.param band = 0
vband band_source 0 pwl(0 0 1n {band * vdd})
rband band_source band 1k

vtune tune_source 0 0.2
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

ikick tankn tankp pwl(0 0 3n 0 3.05n 10u 3.1n 0)

.save v(tankp) v(tankn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* varicap well diode: NaN above about 50 C, see the coverage bench
altermod d.xcore.xvar.xv.dsubw tlevc=1
tran 2p 350n 0 2p
let tank = v(tankp) - v(tankn)
wrdata lateread_up.data tank

alterparam first = 32
alterparam second = 31
reset
altermod d.xcore.xvar.xv.dsubw tlevc=1
tran 2p 350n 0 2p
let tank = v(tankp) - v(tankn)
wrdata lateread_down.data tank
.endc
.end
