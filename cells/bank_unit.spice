* switched capacitor unit of the bank, about 1.7 fF differential step
.subckt bank_unit TANKP TANKN ON ONB VDD VSS

* unit capacitors, about 4.9 fF each
XCP TANKP PLATEP cap_cmim w=1.75u l=1.75u
XCN TANKN PLATEN cap_cmim w=1.75u l=1.75u

* switch: wider lowers the on loss but raises the off capacitance
XSW PLATEP ON PLATEN VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
+ as=0.85p ad=0.475p ps=6.36u pd=3.26u

* bottom-plate pulls to ONB, NMOS for the on state
XPP PLATEP VDD ONB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPN PLATEN VDD ONB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* PMOS for the off state
* An off plate needs a defined level: the NMOS alone leaves it near VDD - Vt,
* creeping up in weak inversion for hundreds of nanoseconds. These hold it at
* VDD through about 200 kohm, which settles a carry step within 2.5 ns at
* slow_hot and costs about 3 uS of differential loss per off unit there.
XQP PLATEP VSS ONB VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQN PLATEN VSS ONB VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends bank_unit
