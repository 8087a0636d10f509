kultank band change: BAND flipped low to high and back while the core runs

* Code 32 and VTUNE 0.6 V throughout. BAND goes high after a lead in which the
* core settles, and low again one hold later, each time through the pin's
* 1 kohm with a 100 ps edge.
.param lead = 40n
.param hold = 40n

* supplies and bias, 1 ns ramp
vsupply supply_source 0 pwl(0 0 1n {vdd})
rsupply supply_source vdd 0.2
ibias ibias 0 pwl(0 0 1n 20u)
rbias ibias 0 1meg

* code 32, TRIM 8
vhigh high_source 0 pwl(0 0 1n {vdd})
rbank0 0 bank0 1k
rbank1 0 bank1 1k
rbank2 0 bank2 1k
rbank3 0 bank3 1k
rbank4 0 bank4 1k
rbank5 high_source bank5 1k
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 high_source trim3 1k
vtune tune_source 0 0.6
rtune tune_source vtune 1k

* BAND: band 1, band 2, band 1
vband band_source 0 pwl(0 0 {lead} 0 {lead + 100p} {vdd} {lead + hold} {vdd} {lead + hold + 100p} 0)
rband band_source band 1k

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

* A 100 ps kick across the tank starts the core. Noise would add a breakpoint
* every few picoseconds for the whole run, and the startup bench covers it.
ikick tankn tankp pwl(0 0 3n 0 3.05n 10u 3.1n 0)

.save v(tankp) v(tankn) v(band)

.control
set wr_singlescale
set wr_vecnames
* varicap well diode: NaN above about 50 C, see the coverage bench
altermod d.xcore.xvar.xv.dsubw tlevc=1
tran 2p 120n 0 2p
let tank = v(tankp) - v(tankn)
let pin = v(band)
wrdata bandflip.data tank pin
.endc
.end
