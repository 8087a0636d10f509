kultank core capacitance by bank code, from the differential admittance at 5.25 GHz

* The core with its bias at the operating point, VTUNE 0.6 V, TRIM 8 and no
* coil or loads, so the figures are the core's own. Each code's capacitance
* is Im(Y) / omega across TANKP and TANKN. The bands' tops (code 0 at
* VTUNE 1.0 V) are read at the same frequency.

.options sparse

vsupply supply_source 0 {vdd}
rsupply supply_source vdd 0.2
ibias ibias 0 20u
rbias ibias 0 1meg

vbank0 bank0 0 0
vbank1 bank1 0 0
vbank2 bank2 0 0
vbank3 bank3 0 0
vbank4 bank4 0 0
vbank5 bank5 0 0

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

xcore tankp tankn vtune bank0 bank1 bank2 bank3 bank4 bank5 band trim0 trim1 trim2 trim3
+ vbp vgp vdd 0 vco_core
xbias ibias vbp vbn vgp vdd 0 bias
rvbn vbn 0 1meg

* The tank nodes need a DC path without the coil: 1 Gohm to the common mode
* that the pair sets at its operating point, far above the tank's 650 ohm.
rcm_p tankp cm 1g
rcm_n tankn cm 1g
vcm cm 0 0.6

iprobe tankn tankp dc 0 ac 1

.csparam supply = {vdd}

.control
* Carries are hundredths of a percent of the total: print ten digits, not echo's six.
set numdgt=10
* varicap well diode: NaN above about 50 C, see the coverage bench
altermod d.xcore.xvar.xv.dsubw tlevc=1
foreach code 0 1 2 3 4 7 8 15 16 31 32 63
  let bits = $code
  let level = bits - 2 * floor(bits / 2)
  alter vbank0 dc = level * supply
  let bits = floor(bits / 2)
  let level = bits - 2 * floor(bits / 2)
  alter vbank1 dc = level * supply
  let bits = floor(bits / 2)
  let level = bits - 2 * floor(bits / 2)
  alter vbank2 dc = level * supply
  let bits = floor(bits / 2)
  let level = bits - 2 * floor(bits / 2)
  alter vbank3 dc = level * supply
  let bits = floor(bits / 2)
  let level = bits - 2 * floor(bits / 2)
  alter vbank4 dc = level * supply
  let bits = floor(bits / 2)
  let level = bits - 2 * floor(bits / 2)
  alter vbank5 dc = level * supply
  op
  ac lin 1 5.25e9 5.25e9
  let femto = imag(1 / (v(tankp) - v(tankn))) / (2 * pi * 5.25e9) * 1e15
  let c_code_{$code} = femto
  print c_code_{$code}
end

* band tops: code 0 and VTUNE 1.0 V, BAND high (band 2) then low (band 1)
alter vbank0 dc = 0
alter vbank1 dc = 0
alter vbank2 dc = 0
alter vbank3 dc = 0
alter vbank4 dc = 0
alter vbank5 dc = 0
alter vtune dc = 1.0
foreach level 1 0
  alter vband dc = $level * supply
  op
  ac lin 1 5.25e9 5.25e9
  let femto = imag(1 / (v(tankp) - v(tankn))) / (2 * pi * 5.25e9) * 1e15
  let c_top_band_{$level} = femto
  print c_top_band_{$level}
end
.endc
.end
