* VCO core: pair, header, varactor, bank and band-centring capacitor
.subckt vco_core TANKP TANKN VTUNE BANK0 BANK1 BANK2 BANK3 BANK4 BANK5
+ TRIM0 TRIM1 TRIM2 TRIM3 VBP VGP VDD VSS

XPAIR TANKP TANKN VTOP VGP VSS vco_pair
XHEAD VTOP VBP TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS vco_header
XVAR TANKP TANKN VTUNE VSS vco_varactor
XBANK TANKP TANKN BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 VDD VSS vco_bank

* fixed capacitance to centre the band, two halves in opposite sense
XCF1 TANKP TANKN cap_cmim w=2.9u l=2.9u
XCF2 TANKN TANKP cap_cmim w=2.9u l=2.9u
.ends vco_core
