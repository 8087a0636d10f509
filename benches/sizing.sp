kultank start-up gain: the pair's small-signal conductance against the rest of the tank

* The core, coil, bias, LO buffer and pre-amp sit at their operating point,
* code 0 and VTUNE 1.0 V (the top of the band and the lightest tank), TRIM 8.
* The differential admittance across the tank is taken twice, with the pair
* and with the pair scaled away, at the frequency where the whole tank's
* susceptance crosses zero. The start-up gain is the pair's negative
* conductance over the rest of the tank's loss.

.options sparse

vsupply supply_source 0 {vdd}
rsupply supply_source vdd 0.2
ibias ibias 0 20u
rbias ibias 0 1meg

rbank0 0 bank0 1k
rbank1 0 bank1 1k
rbank2 0 bank2 1k
rbank3 0 bank3 1k
rbank4 0 bank4 1k
rbank5 0 bank5 1k

* BAND, low for band 1
.param band = 0
vband band_source 0 {band * vdd}
rband band_source band 1k

rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 vdd trim3 1k
vtune tune_source 0 1.0
rtune tune_source vtune 1k

xcore tankp tankn vtune bank0 bank1 bank2 bank3 bank4 bank5 band trim0 trim1 trim2 trim3
+ vbp vgp vdd 0 vco_core
xbias ibias vbp vbn vgp vdd 0 bias
xcoil tankp tankn aggp 0 clover
ragg aggp 0 50

xbuffer tankp tankn lo_p lo_n vbn vdd 0 lo_buffer
xmix_p lo_p 0 cap_cmim w=7.3u l=7.3u
xmix_n lo_n 0 cap_cmim w=7.3u l=7.3u
xpreamp lo_p lo_n pre_p pre_n vbn vdd 0 div_preamp

xw_tankp tankp 0 cparasitic c=10f
xw_tankn tankn 0 cparasitic c=10f
xw_lop lo_p 0 cparasitic c=10f
xw_lon lo_n 0 cparasitic c=10f
xw_vbp vbp 0 cparasitic c=15f
xw_vgp vgp 0 cparasitic c=15f
xw_prep pre_p 0 cparasitic c=5f
xw_pren pre_n 0 cparasitic c=5f
xw_vbn vbn 0 cparasitic c=60f

* 1 A of AC current across the tank
iprobe tankn tankp dc 0 ac 1

.control
* varicap well diode: NaN above about 50 C, see the coverage bench
altermod d.xcore.xvar.xv.dsubw tlevc=1
save all
op
let headroom = v(vdd) - v(xcore.vtop)
let current = -i(vsupply)
echo "operating point: header headroom $&headroom V, supply current $&current A"
ac lin 301 4.5e9 7.5e9
let y = 1 / (v(tankp) - v(tankn))
let susceptance = imag(y)
let conductance = real(y)
meas ac f_zero when susceptance=0
meas ac g_all find conductance at=f_zero
let c_tank = (imag(y[1]) - imag(y[0])) / (2 * pi * (frequency[1] - frequency[0]))
set f_zero = $&f_zero
set g_all = $&g_all

alter @n.xcore.xpair.xmn1.nsg13_lv_nmos[mult] = 1e-6
alter @n.xcore.xpair.xmn2.nsg13_lv_nmos[mult] = 1e-6
alter @n.xcore.xpair.xmp1.nsg13_lv_pmos[mult] = 1e-6
alter @n.xcore.xpair.xmp2.nsg13_lv_pmos[mult] = 1e-6
op
ac lin 1 $f_zero $f_zero
let g_rest = real(1 / (v(tankp) - v(tankn)))
let g_pair = $g_all - g_rest
let gain = -g_pair / g_rest
let f_ghz = $f_zero / 1e9
let rest_us = g_rest * 1e6
let pair_us = g_pair * 1e6
echo "f_zero_ghz = $&f_ghz"
echo "g_rest_us = $&rest_us"
echo "g_pair_us = $&pair_us"
echo "startup_gain = $&gain"
.endc
.end
