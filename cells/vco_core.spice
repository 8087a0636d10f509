* VCO core: pair, header, varactor, bank and band capacitor
.subckt vco_core TANKP TANKN VTUNE BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BAND
+ TRIM0 TRIM1 TRIM2 TRIM3 VBP VGP VDD VSS

XPAIR TANKP TANKN VTOP VGP VSS vco_pair
XHEAD VTOP VBP TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS vco_header
XVAR TANKP TANKN VTUNE VSS vco_varactor
XBANK TANKP TANKN BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 VDD VSS vco_bank
XBAND TANKP TANKN BANDON BANDOFF VDD VSS vco_band

* band drive: the switch's gate, then the plate pulls' source
XIN1 BANDON BAND VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP1 BANDON BAND VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN2 BANDOFF BANDON VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP2 BANDOFF BANDON VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends vco_core
