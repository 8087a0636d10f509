* complementary cross-coupled pair
.subckt vco_pair TANKP TANKN VTOP VGP VSS

* NMOS pair, DC cross-coupled
* gm for start-up 2.5 at code 0, slow_hot
XMN1 TANKP TANKN VSS VSS sg13_lv_nmos w=38u l=0.13u ng=10
+ as=8.36p ad=7.22p ps=50u pd=41.8u
XMN2 TANKN TANKP VSS VSS sg13_lv_nmos w=38u l=0.13u ng=10
+ as=8.36p ad=7.22p ps=50u pd=41.8u

* PMOS pair, gates AC coupled
* width past this adds more capacitance than net gm
XMP1 TANKP GATEP VTOP VTOP sg13_lv_pmos w=20u l=0.13u ng=8
+ as=4.55p ad=3.8p ps=28.64u pd=23.04u
XMP2 TANKN GATEN VTOP VTOP sg13_lv_pmos w=20u l=0.13u ng=8
+ as=4.55p ad=3.8p ps=28.64u pd=23.04u

* gate coupling, 96 fF, about 4x the PMOS gate
XCP TANKN GATEP cap_cmim w=8u l=8u
XCN TANKP GATEN cap_cmim w=8u l=8u

* gate bias, about 24 kohm so the gates follow the supply within 5 ns
XRP GATEP VGP VSS rhigh w=0.5u l=8u
XRN GATEN VGP VSS rhigh w=0.5u l=8u

.ends vco_pair
