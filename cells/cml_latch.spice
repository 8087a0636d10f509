* CML latch
.subckt cml_latch DP DN CKP CKN QP QN EN VBN VDD VSS wclock=8u wdata=6u whold=8u rload=2.8u tail=15 wswitch=16u

* loads
xr1 VDD QP VSS rppd w=1u l={rload}
xr2 VDD QN VSS rppd w=1u l={rload}

* track pair
xm1 QN DP TRACK VSS sg13_lv_nmos w={wdata} l=0.13u as={wdata*0.34u} ad={wdata*0.34u} ps={2*(wdata+0.34u)} pd={2*(wdata+0.34u)}
xm2 QP DN TRACK VSS sg13_lv_nmos w={wdata} l=0.13u as={wdata*0.34u} ad={wdata*0.34u} ps={2*(wdata+0.34u)} pd={2*(wdata+0.34u)}

* hold pair
xm3 QN QP HOLD VSS sg13_lv_nmos w={whold} l=0.13u as={whold*0.34u} ad={whold*0.34u} ps={2*(whold+0.34u)} pd={2*(whold+0.34u)}
xm4 QP QN HOLD VSS sg13_lv_nmos w={whold} l=0.13u as={whold*0.34u} ad={whold*0.34u} ps={2*(whold+0.34u)} pd={2*(whold+0.34u)}

* clock pair
xm5 TRACK CKP COMMON VSS sg13_lv_nmos w={wclock} l=0.13u as={wclock*0.34u} ad={wclock*0.34u} ps={2*(wclock+0.34u)} pd={2*(wclock+0.34u)}
xm6 HOLD CKN COMMON VSS sg13_lv_nmos w={wclock} l=0.13u as={wclock*0.34u} ad={wclock*0.34u} ps={2*(wclock+0.34u)} pd={2*(wclock+0.34u)}

* The enable switch sits in the tail's drain, so the tail gates stay on VBN
* and turning the divider on or off moves no charge on the shared bias line.
xm7 COMMON EN TAIL VSS sg13_lv_nmos w={wswitch} l=0.13u as={wswitch*0.34u} ad={wswitch*0.34u} ps={2*(wswitch+0.34u)} pd={2*(wswitch+0.34u)}
xm8 TAIL VBN VSS VSS sg13_lv_nmos w=4u l=0.5u m={tail} as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
xw1 QP VSS cparasitic c=4f
xw2 QN VSS cparasitic c=4f
xw3 COMMON VSS cparasitic c=1f
.ends cml_latch
