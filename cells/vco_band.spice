* band capacitor: on in band 1, off in band 2
.subckt vco_band TANKP TANKN ON ONB VDD VSS

* halves, 75 fF each: 37 fF on, 9 fF off, differential
XCP TANKP PLATEP cap_cmim w=7u l=7u
XCN TANKN PLATEN cap_cmim w=7u l=7u

* switch at the bank unit's width per fF, so the same series Q (about 47 at
* tt, 27 at slow_hot). Odd fingers give both plates the same diffusion.
XSW PLATEP ON PLATEN VSS sg13_lv_nmos w=37.5u l=0.13u ng=15
+ as=7.5p ad=7.5p ps=46u pd=46u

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
