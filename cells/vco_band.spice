* band capacitor: on in band 1, off in band 2
.subckt vco_band TANKP TANKN ON ONB VDD VSS

* halves, 75 fF each: 37 fF on, 6 fF off, differential
XCP TANKP PLATEP cap_cmim w=7u l=7u
XCN TANKN PLATEN cap_cmim w=7u l=7u

* Switch at 0.47 of the bank unit's width per fF: Q about 22 at tt, 14 at
* slow_hot. At the unit's density its off state left band 2's top 25 MHz
* short at fast; this one costs about 50 uS more in band 1 at slow_hot.
* Odd fingers give both plates the same diffusion.
XSW PLATEP ON PLATEN VSS sg13_lv_nmos w=17.5u l=0.13u ng=7
+ as=3.7p ad=3.7p ps=22.96u pd=22.96u

* bottom-plate pulls to ONB, NMOS for the on state
XPP PLATEP VDD ONB VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XPN PLATEN VDD ONB VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* PMOS for the off state
* A third of fifteen bank units' pull: BAND is static, and the NMOS pulls
* lift a plate to VDD - Vt within a nanosecond of a band change, so the PMOS
* moves only the last Vt. Its gate area is off capacitance at band 2's top.
XQP PLATEP VSS ONB VDD sg13_lv_pmos w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XQN PLATEN VSS ONB VDD sg13_lv_pmos w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u
.ends vco_band
