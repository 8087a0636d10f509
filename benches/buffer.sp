kultank LO buffer: swing at both ends of the band, TEST_EN on and off

* the VCO's upper levels, above the drawn core
.include $ROOT/cells/vco.spice
.include $ROOT/cells/kultank.spice

* supplies and bias, 1 ns ramp
vsupply supply_source 0 pwl(0 0 1n {vdd})
rsupply supply_source vdd 0.2
vdsupply dsupply_source 0 pwl(0 0 1n {vddd})
rdsupply dsupply_source vddd 0.2
ibias ibias 0 pwl(0 0 1n 20u)
rbias ibias 0 1meg

* band ends: code 0 at 1.0 V (top), then code 63 at 0.2 V (bottom)
.param bits = 0
.param tune = 1.0
vbank bank_source 0 pwl(0 0 1n {bits*vdd})
rbank0 bank_source bank0 1k
rbank1 bank_source bank1 1k
rbank2 bank_source bank2 1k
rbank3 bank_source bank3 1k
rbank4 bank_source bank4 1k
rbank5 bank_source bank5 1k

* BAND, low for band 1
.param band = 0
.csparam band = {band}
vband band_source 0 pwl(0 0 1n {band * vdd})
rband band_source band 1k

vtune tune_source 0 {tune}
rtune tune_source vtune 1k

* TRIM = 8
vhigh high_source 0 pwl(0 0 1n {vdd})
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 high_source trim3 1k

* test path on or off for a whole run
.param test = 1
vtest test_source 0 pwl(0 0 1n {test*vdd})
rtest test_source test_en 1k

xdut aggp 0 vtune bank0 bank1 bank2 bank3 bank4 bank5 band trim0 trim1 trim2 trim3
+ ibias test_en lo_p lo_n clk_div vdd vddd 0 kultank
ragg aggp 0 50

* mixer input, 80 fF per side, and the counter's clock pin
xmix_p lo_p 0 cap_cmim w=7.3u l=7.3u
xmix_n lo_n 0 cap_cmim w=7.3u l=7.3u
xclock_load clk_div 0 cparasitic c=4f

* 100 ps kick across the tank; the startup bench starts from noise
ikick xdut.tankn xdut.tankp pwl(0 0 3n 0 3.05n 10u 3.1n 0)

.save v(lo_p) v(lo_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The carrier at code 0 still drifts by about 0.5 MHz a nanosecond 20 ns after
* start-up, so each mode gets its own run and both are read over the same
* window, rather than toggling TEST_EN within one run.
* code 0 at 1.0 V, test path on
* varicap well diode: NaN above about 50 C, see the coverage bench
altermod d.xdut.xvco.xcore.xvar.xv.dsubw tlevc=1
tran 2p 38n 0 2p
let lo = v(lo_p) - v(lo_n)
wrdata buffer_top_on.data lo

* Band 2 is judged by the run above alone: its top, where the swing into
* the mixer is lowest, with the test path on, which reads a few mV below off.
if band < 0.5

* code 0 at 1.0 V, test path off
alterparam test = 0
reset
altermod d.xdut.xvco.xcore.xvar.xv.dsubw tlevc=1
tran 2p 38n 0 2p
let lo = v(lo_p) - v(lo_n)
wrdata buffer_top_off.data lo

* code 63 at 0.2 V, test path off
alterparam bits = 1
alterparam tune = 0.2
reset
altermod d.xdut.xvco.xcore.xvar.xv.dsubw tlevc=1
tran 2p 38n 0 2p
let lo = v(lo_p) - v(lo_n)
wrdata buffer_bottom_off.data lo

* code 63 at 0.2 V, test path on
alterparam test = 1
reset
altermod d.xdut.xvco.xcore.xvar.xv.dsubw tlevc=1
tran 2p 38n 0 2p
let lo = v(lo_p) - v(lo_n)
wrdata buffer_bottom_on.data lo

end
.endc
.end
