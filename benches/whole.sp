kultank whole circuit from a supply ramp, test counter through d_cosim

* Run by benches/whole.py, which adds the models and cells and sets code and
* tune for each of its points.

* the VCO's upper levels, above the drawn core
.include $ROOT/cells/vco.spice
.include $ROOT/cells/kultank.spice

* supplies, 1 ns ramp
vvdd vdd_source 0 pwl(0 0 0.1n 0 1.1n {vdd})
rvdd vdd_source vdd 0.2
vvddd vddd_source 0 pwl(0 0 0.1n 0 1.1n {vddd})
rvddd vddd_source vddd 0.2

* every control pin from a kit buffer on VDD
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* IBIAS sunk by an NMOS mirror, its reference following the supply
iref vdd reference pwl(0 0 0.1n 0 1.1n 20u)
xmreference reference reference 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbias ibias reference 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VTUNE through 1 kohm with 2 pF at the pin
.param tune = 0.6
vtune tune_source 0 {tune}
rtune tune_source vtune 1k
xtune_filter vtune 0 cap_cmim w=36.5u l=36.5u

* BANK = code; TRIM = 8; BAND low for band 1; TEST_EN high
.param code = 32
.param band = 0
vbank0 bank0_in 0 pwl(0 0 0.1n 0 1.1n {vdd * (floor(code / 1) - 2 * floor(code / 2))})
vbank1 bank1_in 0 pwl(0 0 0.1n 0 1.1n {vdd * (floor(code / 2) - 2 * floor(code / 4))})
vbank2 bank2_in 0 pwl(0 0 0.1n 0 1.1n {vdd * (floor(code / 4) - 2 * floor(code / 8))})
vbank3 bank3_in 0 pwl(0 0 0.1n 0 1.1n {vdd * (floor(code / 8) - 2 * floor(code / 16))})
vbank4 bank4_in 0 pwl(0 0 0.1n 0 1.1n {vdd * (floor(code / 16) - 2 * floor(code / 32))})
vbank5 bank5_in 0 pwl(0 0 0.1n 0 1.1n {vdd * (floor(code / 32) - 2 * floor(code / 64))})
vband band_in 0 pwl(0 0 0.1n 0 1.1n {band * vdd})
vlow low_in 0 0
vhigh high_in 0 pwl(0 0 0.1n 0 1.1n {vdd})
xbuffer_bank0 bank0 bank0_in vdd 0 sg13g2_buf_1
xbuffer_bank1 bank1 bank1_in vdd 0 sg13g2_buf_1
xbuffer_bank2 bank2 bank2_in vdd 0 sg13g2_buf_1
xbuffer_bank3 bank3 bank3_in vdd 0 sg13g2_buf_1
xbuffer_bank4 bank4 bank4_in vdd 0 sg13g2_buf_1
xbuffer_bank5 bank5 bank5_in vdd 0 sg13g2_buf_1
xbuffer_band band band_in vdd 0 sg13g2_buf_1
xbuffer_trim0 trim0 low_in vdd 0 sg13g2_buf_1
xbuffer_trim1 trim1 low_in vdd 0 sg13g2_buf_1
xbuffer_trim2 trim2 low_in vdd 0 sg13g2_buf_1
xbuffer_trim3 trim3 high_in vdd 0 sg13g2_buf_1
xbuffer_test test_en high_in vdd 0 sg13g2_buf_1

* circuit
xdut aggp 0 vtune bank0 bank1 bank2 bank3 bank4 bank5 band trim0 trim1 trim2 trim3
+ ibias test_en lo_p lo_n clk_div vdd vddd 0 kultank

* A 100 ps kick across the tank starts the core. A noise source of 20 ps
* steps put a breakpoint every 20 ps, which cost 139k timepoints against
* 107k; the start from noise is the startup bench's.
ikick xdut.tankn xdut.tankp pwl(0 0 3n 0 3.05n 10u 3.1n 0)

* Kick every latch once VBN is up: the latch loads are equal, so a noiseless run would stay balanced
ikick_a1 xdut.xvco.xdivider.a1n xdut.xvco.xdivider.a1p pwl(0 0 15n 0 15.05n 20u 15.1n 0)
ikick_a2 xdut.xvco.xdivider.a2n xdut.xvco.xdivider.a2p pwl(0 0 15n 0 15.05n 20u 15.1n 0)
ikick_b1 xdut.xvco.xdivider.b1n xdut.xvco.xdivider.b1p pwl(0 0 15n 0 15.05n 20u 15.1n 0)
ikick_b2 xdut.xvco.xdivider.b2n xdut.xvco.xdivider.b2p pwl(0 0 15n 0 15.05n 20u 15.1n 0)
ikick_d1 xdut.xvco.xdivider.d1n xdut.xvco.xdivider.d1p pwl(0 0 15n 0 15.05n 20u 15.1n 0)
ikick_d2 xdut.xvco.div_n xdut.xvco.div_p pwl(0 0 15n 0 15.05n 20u 15.1n 0)

* aggressor coil idle in its 50 ohm amplifier
ragg aggp 0 50

* mixer input, 80 fF per side
xmix_p lo_p 0 cap_cmim w=7.3u l=7.3u
xmix_n lo_n 0 cap_cmim w=7.3u l=7.3u

* counter clock buffer input
xclock_load clk_div 0 cparasitic c=4f

* Counter pins: REF_CLK at 100 MHz, reset released at 1.5 ns, START at 15 ns.
* RST_N must still be low at the first REF_CLK edge, because the model sees
* no reset edge at time zero. The gate then opens at 71 ns.
vref ref_source 0 pulse(0 {vddd} 1.2n 50p 50p 4.95n 10n)
rref ref_source ref_clk 1k
xref_load ref_clk 0 cparasitic c=5f
vrst rst_source 0 pwl(0 0 1.5n 0 1.55n {vddd})
rrst rst_source rst_n 1k
xrst_load rst_n 0 cparasitic c=5f
vstart start_source 0 pwl(0 0 15n 0 15.05n {vddd})
rstart start_source start 1k
xstart_load start 0 cparasitic c=5f

* counter through d_cosim: WINDOW = 10, COUNT_MIN = 64, COUNT_MAX = 67
* (5.15 to 5.35 GHz is 64.4 to 66.9 counts in the 100 ns gate)
* The bridges default to 1 ns delays, which would skew clk_div against
* REF_CLK, so every delay is set to 1 ps and the model's own to 10 ps.
abridge_in [ref_clk rst_n start clk_div] [ref_d rst_d start_d clk_d] bridge_in
.model bridge_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p
alevel_high one level_high
alevel_low zero level_low
.model level_high d_pullup
.model level_low d_pulldown
acounter [ref_d rst_d start_d clk_d
+ zero zero zero zero zero zero zero zero one zero one zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero one zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero one zero zero zero zero one one]
+ [count19 count18 count17 count16 count15 count14 count13 count12 count11 count10
+ count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done pass gate] counter
.model counter d_cosim simulation="ivlng" sim_args=["counter_cosim.vvp"] delay=10p
abridge_out [count19 count18 count17 count16 count15 count14 count13 count12 count11 count10
+ count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done pass gate]
+ [a19 a18 a17 a16 a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 a_done a_pass a_gate]
+ bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

.save v(lo_p) v(lo_n) v(a_done) v(a_pass) v(a_gate)
+ v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8) v(a9)
+ v(a10) v(a11) v(a12) v(a13) v(a14) v(a15) v(a16) v(a17) v(a18) v(a19)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* varicap well diode: NaN above about 50 C, see the coverage bench
altermod d.xdut.xvco.xcore.xvar.xv.dsubw tlevc=1

* counter model, compiled into this run's folder
shell iverilog -g2012 -o counter_cosim.vvp $ROOT/benches/counter_cosim.sv $ROOT/rtl/freq_counter.sv

* XSPICE devices would cut trtol to 1 and slow every step, so keep the usual
* trtol and cap the step. whole.py sets the cap for each point: a 3 ps step
* reads the carrier about 0.15% low and makes the first divider stage look
* faster than it is, which matters at band 1's top.
set xtrtol=7
tran 2p 214n

let t_done = -1
meas tran t_done when v(a_done)=0.5 rise=1
if t_done < 0
  echo "whole: failure: DONE never rose"
  quit 1
end

let count = v(a0) + 2*v(a1) + 4*v(a2) + 8*v(a3) + 16*v(a4) + 32*v(a5) + 64*v(a6)
+ + 128*v(a7) + 256*v(a8) + 512*v(a9) + 1024*v(a10) + 2048*v(a11) + 4096*v(a12)
+ + 8192*v(a13) + 16384*v(a14) + 32768*v(a15) + 65536*v(a16) + 131072*v(a17)
+ + 262144*v(a18) + 524288*v(a19)
let lo = v(lo_p) - v(lo_n)
wrdata whole.data lo v(a_gate) v(a_done) v(a_pass) count
.endc
.end
