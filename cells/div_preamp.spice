* divider pre-amp with LO detector
.subckt div_preamp INP INN OUTP OUTN VBN VDD VSS

* pair and loads
* Sized for bandwidth into the first latch's clock, about 380 mVpp at 5.9 GHz
* at slow_hot. With half the current and twice the loads it was 280 mVpp, and
* the first stage stopped following near 5.65 GHz.
xm1 DN INP TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm2 DP INN TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xr1 VDD DN VSS rppd w=1u l=2.75u
xr2 VDD DP VSS rppd w=1u l=2.75u
xm3 TAIL VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u

* coupling into the first latch clock
xcp OUTP DP cap_cmim w=8u l=8u
xcn OUTN DN cap_cmim w=8u l=8u
xrp OUTP BIASP VSS rhigh w=0.5u l=2u
xrn OUTN BIASN VSS rhigh w=0.5u l=2u

* clock bias replica
xm4 MIRROR VBN VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5 MIRROR MIRROR VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6 BIASP MIRROR VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm7 BIASP BIASP SOURCE VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr3 SOURCE VSS VSS rppd w=0.5u l=20u

* Without an LO the first stage would ring as a ring oscillator. STOP then
* steers all of 20 uA through the offset resistor, which holds the first
* latch's clock about 0.45 V apart so the divider stops in one state. Near
* its threshold the comparator can sit between states, and leaves part of
* the offset: at 40u, 190 mV at slow let the first stage toggle under this
* clock drive; at 50u, 59 mV at ff with slow passives kept a 580 mVpp start
* from dividing.
xr4 BIASP BIASN VSS rppd w=0.5u l=45u
xm8 BIASN STOP STEER VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm9 BIASP RUN STEER VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm10 STEER VBN VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Detector bias string. The reference pair's gates sit one string drop above
* and below the detector pair's, and the detector's mean current passes the
* reference's when the LO amplitude at its gates reaches about 1.4 drops.
* The drop is a mirrored current times rppd, so the threshold does not scale
* with temperature as a weak-inversion rectifier's does. RUN turns off a fifth of the string current, which lowers the
* threshold for the hold by about a fifth (the hysteresis).
xm11 UPPER MIRROR VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm12 HYSTERESIS MIRROR VDD VDD sg13_lv_pmos w=0.25u l=0.5u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xm13 UPPER RUN HYSTERESIS VDD sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xr5 UPPER CENTER VSS rppd w=0.5u l=16.5u
xr6 CENTER LOWER VSS rppd w=0.5u l=16.5u
xm14 LOWER LOWER VSS VSS sg13_lv_nmos w=40u l=0.26u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* detector pair, coupled off the inputs
xc1 INP GATEP cap_cmim w=8u l=8u
xc2 INN GATEN cap_cmim w=8u l=8u
xr7 GATEP CENTER VSS rhigh w=0.5u l=4u
xr8 GATEN CENTER VSS rhigh w=0.5u l=4u
xm15 SENSE GATEP VSS VSS sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm16 SENSE GATEN VSS VSS sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The pairs' current grows as exp(drop / nVt), most at ff and -40 C with
* high-ohmic resistors; at 70u the reference pulled its load to 0.18 V there
* and the detector never released. 40u keeps both loads above 0.45 V.
xr11 VDD SENSE VSS rppd w=0.5u l=40u
xc5 VDD SENSE cap_cmim w=4u l=4u

* Reference pair. Its gates get the detector's coupling network returned to
* VDD, so that the supply ramp lifts all four gates alike. Without it the
* detector read the ramp as an LO and released until 18 ns at slow_hot.
xc3 VDD GATEHIGH cap_cmim w=8u l=8u
xc4 VDD GATELOW cap_cmim w=8u l=8u
xr9 GATEHIGH UPPER VSS rhigh w=0.5u l=4u
xr10 GATELOW LOWER VSS rhigh w=0.5u l=4u
xm17 REFERENCE GATEHIGH VSS VSS sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm18 REFERENCE GATELOW VSS VSS sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr12 VDD REFERENCE VSS rppd w=0.5u l=40u
xc6 VDD REFERENCE cap_cmim w=4u l=4u

* comparator
xm19 COMPARE_N SENSE COMMON VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm20 COMPARE REFERENCE COMMON VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm21 COMPARE_N COMPARE_N VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm22 COMPARE COMPARE_N VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm23 COMMON VBN VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The supply ramp pulls COMPARE up through this capacitor, so the
* comparator starts in STOP while its bias is still coming up.
xc7 VDD COMPARE cap_cmim w=2u l=2u

* Second stage and logic levels. The second stage is sized to the mirror,
* so it switches where the pair balances.
xm24 DECIDE COMPARE VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm25 DECIDE VBN VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm26 STOP DECIDE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm27 STOP DECIDE VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm28 RUN STOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm29 RUN STOP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xw1 DP VSS cparasitic c=3f
xw2 DN VSS cparasitic c=3f
xw3 OUTP VSS cparasitic c=4f
xw4 OUTN VSS cparasitic c=4f
xw5 TAIL VSS cparasitic c=2f
xw6 GATEP VSS cparasitic c=1f
xw7 GATEN VSS cparasitic c=1f
xw8 GATEHIGH VSS cparasitic c=1f
xw9 GATELOW VSS cparasitic c=1f
.ends div_preamp
