kultank LO detector: tank drive stepped up and down, clk_div read at each step

* supplies, 1 ns ramp
vvdd vdd_source 0 pwl(0 0 0.1n 0 1.1n {vdd})
rvdd vdd_source vdd 0.2
vvddd vddd_source 0 pwl(0 0 0.1n 0 1.1n {vddd})
rvddd vddd_source vddd 0.2

* bias current out of the pin, TEST_EN high
ibias ibias 0 pwl(0 0 0.1n 0 1.1n 20u)
rbias ibias 0 1meg
vhigh high_source 0 pwl(0 0 0.1n 0 1.1n {vdd})
rtest high_source test_en 1k

* blocks of the vco cell, without the core
xbias ibias vbp vbn vgp vdd 0 bias
xbuffer tankp tankn lo_p lo_n vbn vdd 0 lo_buffer
xpreamp lo_p lo_n pre_p pre_n vbn vdd 0 div_preamp
xdivider pre_p pre_n div_p div_n vbn test_en vdd 0 div8
xconverter div_p div_n clk_div vbn test_en vdd vddd 0 cml2cmos

* wire loads between blocks, as in the vco cell
xw_tankp tankp 0 cparasitic c=4f
xw_tankn tankn 0 cparasitic c=4f
xw_lop lo_p 0 cparasitic c=6f
xw_lon lo_n 0 cparasitic c=6f
xw_prep pre_p 0 cparasitic c=3f
xw_pren pre_n 0 cparasitic c=3f
xw_divp div_p 0 cparasitic c=5f
xw_divn div_n 0 cparasitic c=5f
xw_clk clk_div 0 cparasitic c=15f
xw_vbn vbn 0 cparasitic c=45f

* mixer input, 80 fF per side, and the counter's clock pin
xmix_p lo_p 0 cap_cmim w=7.3u l=7.3u
xmix_n lo_n 0 cap_cmim w=7.3u l=7.3u
xclock_load clk_div 0 cparasitic c=4f

* Kick every latch once VBN is up: the latch loads are equal, so a noiseless run would stay balanced
ikick_a1 xdivider.a1n xdivider.a1p pwl(0 0 15n 0 15.05n 20u 15.1n 0)
ikick_a2 xdivider.a2n xdivider.a2p pwl(0 0 15n 0 15.05n 20u 15.1n 0)
ikick_b1 xdivider.b1n xdivider.b1p pwl(0 0 15n 0 15.05n 20u 15.1n 0)
ikick_b2 xdivider.b2n xdivider.b2p pwl(0 0 15n 0 15.05n 20u 15.1n 0)
ikick_d1 xdivider.d1n xdivider.d1p pwl(0 0 15n 0 15.05n 20u 15.1n 0)
ikick_d2 div_n div_p pwl(0 0 15n 0 15.05n 20u 15.1n 0)

* Tank drive through 325 ohm a side. AMP is the differential drive in volts
* peak to peak, and its steps are the LO swings wanted (none for 40 ns, then
* 150 to 450 mVpp and back, 25 ns each) over the buffer's gain, which the
* first run measures at this corner.
.param carrier = 5.25g
.param gain = 0.5
.param level = 0
vamp amp 0 pwl(0 0 40n {0/gain} 40.5n {0.15/gain} 65n {0.15/gain} 65.5n {0.2/gain} 90n
+ {0.2/gain} 90.5n {0.24/gain} 115n {0.24/gain} 115.5n {0.27/gain} 140n {0.27/gain} 140.5n
+ {0.29/gain} 165n {0.29/gain} 165.5n {0.31/gain} 190n {0.31/gain} 190.5n {0.33/gain} 215n
+ {0.33/gain} 215.5n {0.35/gain} 240n {0.35/gain} 240.5n {0.37/gain} 265n {0.37/gain} 265.5n
+ {0.39/gain} 290n {0.39/gain} 290.5n {0.41/gain} 315n {0.41/gain} 315.5n {0.43/gain} 340n
+ {0.43/gain} 340.5n {0.45/gain} 365n {0.45/gain} 365.5n {0.43/gain} 390n {0.43/gain} 390.5n
+ {0.41/gain} 415n {0.41/gain} 415.5n {0.39/gain} 440n {0.39/gain} 440.5n {0.37/gain} 465n
+ {0.37/gain} 465.5n {0.35/gain} 490n {0.35/gain} 490.5n {0.33/gain} 515n {0.33/gain} 515.5n
+ {0.31/gain} 540n {0.31/gain} 540.5n {0.29/gain} 565n {0.29/gain} 565.5n {0.27/gain} 590n
+ {0.27/gain} 590.5n {0.24/gain} 615n {0.24/gain} 615.5n {0.2/gain} 640n {0.2/gain} 640.5n
+ {0.15/gain})
rload_amp amp 0 1meg
bdrive_p drive_p 0 v = 0.6 + 0.25*(v(amp) + {level})*sin(6.283185307*{carrier}*time)
bdrive_n drive_n 0 v = 0.6 - 0.25*(v(amp) + {level})*sin(6.283185307*{carrier}*time)
rsource_p drive_p tankp 325
rsource_n drive_n tankn 325

.save v(lo_p) v(lo_n) v(clk_div) v(amp) v(xpreamp.biasp) v(xpreamp.biasn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* AMP is zero for its first 40 ns, so LEVEL alone drives the two short runs.
* buffer gain at 0.6 Vpp of drive
alterparam level = 0.6
reset
tran 2p 14n 0 2p
let lo = v(lo_p) - v(lo_n)
let calibration_pp = -1
meas tran calibration_pp pp lo from=8n to=14n
if calibration_pp <= 0
  echo "detector: failure: no LO in the calibration run"
  quit 1
end
let buffer_gain = calibration_pp / 0.6
let start_drive = 0.52 / buffer_gain
echo "detector: buffer gain $&buffer_gain at 0.6 Vpp of drive"

* Vectors belong to their run's plot, so carry the figures over as variables
set buffer_gain = "$&buffer_gain"
set start_drive = "$&start_drive"

* the sweep, from the supply ramp with no LO
alterparam level = 0
alterparam gain = $buffer_gain
reset
tran 2p 665n 0 2p
let lo = v(lo_p) - v(lo_n)
let offset = v(xpreamp.biasp) - v(xpreamp.biasn)
wrdata detector_sweep.data lo v(clk_div) offset v(amp)

* start-up with a normal LO present from the supply ramp
alterparam level = $start_drive
reset
tran 2p 50n 0 2p
let lo = v(lo_p) - v(lo_n)
let offset = v(xpreamp.biasp) - v(xpreamp.biasn)
wrdata detector_start.data lo v(clk_div) offset v(amp)
.endc
.end
