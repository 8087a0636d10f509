kultank dead core: tank shorted, the counter must read zero and fail

* the VCO's upper levels, above the drawn core
.include $ROOT/cells/vco.spice
.include $ROOT/cells/kultank.spice

* supplies, 1 ns ramp
vvdd vdd_source 0 pwl(0 0 0.1n 0 1.1n {vdd})
rvdd vdd_source vdd 0.2
vvddd vddd_source 0 pwl(0 0 0.1n 0 1.1n {vddd})
rvddd vddd_source vddd 0.2

* bias current out of the pin, following the supply
ibias ibias 0 pwl(0 0 0.1n 0 1.1n 20u)
rbias ibias 0 1meg

* nominal code and control: BANK = 32, TRIM = 8, VTUNE = 0.6 V
vhigh high_source 0 pwl(0 0 0.1n 0 1.1n {vdd})
vtune tune_source 0 0.6
rtune tune_source vtune 1k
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

rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 high_source trim3 1k
rtest high_source test_en 1k

* circuit
xdut aggp 0 vtune bank0 bank1 bank2 bank3 bank4 bank5 band trim0 trim1 trim2 trim3
+ ibias test_en lo_p lo_n clk_div vdd vddd 0 kultank

* Tank short. No lumped R is allowed outside the coil models, so a wide
* sg13_lv_nmos held on by its gate (a few ohms) shorts TANKP to TANKN.
xshort xdut.tankp high_source xdut.tankn 0 sg13_lv_nmos w=200u l=0.13u ng=20
+ as=41p ad=38p ps=48.2u pd=7.6u   $ 20 fingers

* The core starts from its own noise: the tank's thermal noise from .noise,
* as a seeded current of 20 ps Gaussian steps (sigma 1.52 uA) across the tank.
inoise xdut.tankn xdut.tankp trrandom(2 20p 0 1.52u)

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

* counter through d_cosim: WINDOW = 10, COUNT_MIN = 1, COUNT_MAX = 4095, so that any
* self-oscillation of the divider (up to 330 GHz of carrier) would pass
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
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero one
+ zero zero zero zero zero zero zero zero one one one one one one one one one one one one]
+ [count19 count18 count17 count16 count15 count14 count13 count12 count11 count10
+ count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done pass gate] counter
.model counter d_cosim simulation="ivlng" sim_args=["counter_cosim.vvp"] delay=10p
abridge_out [count19 count18 count17 count16 count15 count14 count13 count12 count11 count10
+ count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done pass gate]
+ [a19 a18 a17 a16 a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 a_done a_pass a_gate]
+ bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

.save v(xdut.tankp) v(xdut.tankn) v(clk_div) v(a_done) v(a_pass) v(a_gate)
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
* trtol and cap the step. No node runs at the carrier here: the fastest that
* could move is a first divider stage running free, whose outputs toggle near
* 2.4 GHz (clk_div at 600 MHz in the detector records), 40 points a period at
* a 10 ps cap.
set xtrtol=7
tran 10p 214n

let t_done = -1
meas tran t_done when v(a_done)=0.5 rise=1
if t_done < 0
  echo "deadcore: failure: DONE never rose"
  quit 1
end

let count = v(a0) + 2*v(a1) + 4*v(a2) + 8*v(a3) + 16*v(a4) + 32*v(a5) + 64*v(a6)
+ + 128*v(a7) + 256*v(a8) + 512*v(a9) + 1024*v(a10) + 2048*v(a11) + 4096*v(a12)
+ + 8192*v(a13) + 16384*v(a14) + 32768*v(a15) + 65536*v(a16) + 131072*v(a17)
+ + 262144*v(a18) + 524288*v(a19)
let t_read = t_done + 1n
let count_read = -1
let pass_read = -1
meas tran count_read find count at=$&t_read
meas tran pass_read find v(a_pass) at=$&t_read
if count_read < 0 or pass_read < 0
  echo "deadcore: failure: COUNT or PASS not read"
  quit 1
end

* tank and clk_div swings over the gate, to show what the counter saw
let tank = v(xdut.tankp) - v(xdut.tankn)
let tank_pp = -1
let clock_pp = -1
meas tran tank_pp pp tank from=71n to=171n
meas tran clock_pp pp v(clk_div) from=71n to=171n
echo "deadcore: over the gate the tank swings $&tank_pp V and clk_div $&clock_pp V peak to peak"

echo "count = $&count_read"
echo "pass = $&pass_read"
.endc
.end
