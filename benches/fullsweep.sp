kultank full sweep: sixteen consecutive codes at both ends of the control, read after settling

* The core is loaded as in the vco cell by the LO buffer and the divider
* pre-amp. The divider behind the pre-amp is left out to save CPU time.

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

* Sixteen codes from first (a multiple of 16) in counting order, one period
* each, VTUNE at 0.2 V and then 1.0 V, after a lead in which the core
* settles. Each half is longer than the coverage bench's, so every read
* is taken well after its code or control has settled.
.param first = 0
.param lead = 30n
.param low_half = 8n
.param high_half = 4n
.param period = {low_half + high_half}
.func bit(code, k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
vbank0 bank0_source 0 pulse(0 {vdd} {lead + period} 100p 100p {period - 100p} {2 * period})
vbank1 bank1_source 0 pulse(0 {vdd} {lead + 2 * period} 100p 100p {2 * period - 100p} {4 * period})
vbank2 bank2_source 0 pulse(0 {vdd} {lead + 4 * period} 100p 100p {4 * period - 100p} {8 * period})
vbank3 bank3_source 0 pulse(0 {vdd} {lead + 8 * period} 100p 100p {8 * period - 100p} {16 * period})
vbank4 bank4_source 0 pwl(0 0 1n {bit(first, 4) * vdd})
vbank5 bank5_source 0 pwl(0 0 1n {bit(first, 5) * vdd})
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

vtune tune_source 0 pulse(0.2 1.0 {lead + low_half} 100p 100p {high_half - 100p} {period})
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

* A 100 ps kick across the tank starts the core. Noise would add a breakpoint
* every few picoseconds for the whole run, and the startup bench covers it.
ikick tankn tankp pwl(0 0 3n 0 3.05n 10u 3.1n 0)

.save v(tankp) v(tankn) v(vtune) v(bank0) v(bank1) v(bank2) v(bank3) v(bank4) v(bank5)

.control
set wr_singlescale
set wr_vecnames
* The kit's varicap well diode has vj = 0.1 V, which its temperature scaling
* drives below zero above about 50 C, so ngspice gets NaN and the transient
* stops. The diode loads VTUNE alone, so its junction potential is held at the
* model's value instead (tlevc = 1 with tpb = 0).
altermod d.xcore.xvar.xv.dsubw tlevc=1
tran 2p 222n 0 2p
let tank = v(tankp) - v(tankn)
let tune = v(vtune)
let bit0 = v(bank0)
let bit1 = v(bank1)
let bit2 = v(bank2)
let bit3 = v(bank3)
let bit4 = v(bank4)
let bit5 = v(bank5)
wrdata fullsweep.data tank tune bit0 bit1 bit2 bit3 bit4 bit5
.endc
.end
