kultank core start-up from a supply ramp, then a TRIM step from 7 to 8

* supplies and bias, 1 ns ramp
vsupply supply_source 0 pwl(0 0 1n {vdd})
rsupply supply_source vdd 0.2
ibias ibias 0 pwl(0 0 1n 20u)
rbias ibias 0 1meg

* nominal code 32 at 0.6 V
vhigh high_source 0 pwl(0 0 1n {vdd})
rbank0 0 bank0 1k
rbank1 0 bank1 1k
rbank2 0 bank2 1k
rbank3 0 bank3 1k
rbank4 0 bank4 1k
rbank5 high_source bank5 1k

* BAND, low for band 1
.param band = 0
vband band_source 0 pwl(0 0 1n {band * vdd})
rband band_source band 1k

vtune tune_source 0 0.6
rtune tune_source vtune 1k

* TRIM = 7, stepped to 8 at 80 ns with 100 ps edges, once the start-up has settled
vtrim_low trim_low_source 0 pwl(0 0 1n {vdd} 80n {vdd} 80.1n 0)
vtrim_high trim_high_source 0 pwl(0 0 80n 0 80.1n {vdd})
rtrim0 trim_low_source trim0 1k
rtrim1 trim_low_source trim1 1k
rtrim2 trim_low_source trim2 1k
rtrim3 trim_high_source trim3 1k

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

* The core's own noise across the tank. A .noise run of this circuit at slow,
* at its operating point, refers 9.6 pA/rtHz to a current across the tank at
* 5.2 GHz. Gaussian steps of 20 ps then need sigma = 9.6p / sqrt(2 x 20p) = 1.52 uA
* (their sinc^2 roll-off is 0.96 at 5.2 GHz, and still 0.96 at 5.45 GHz, where
* band 2 runs at slow).
inoise tankn tankp trrandom(2 20p 0 1.52u)

.save v(tankp) v(tankn)

.control
set wr_singlescale
set wr_vecnames
* The kit's varicap well diode has vj = 0.1 V, which its temperature scaling
* drives below zero above about 50 C, so ngspice gets NaN and the transient
* stops. The diode loads VTUNE alone, so its junction potential is held at the
* model's value instead (tlevc = 1 with tpb = 0).
altermod d.xcore.xvar.xv.dsubw tlevc=1
tran 2p 91n 0 2p
let tank = v(tankp) - v(tankn)
wrdata startup.data tank
.endc
.end
