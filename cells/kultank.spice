* kultank with the four-leaf clover
.subckt kultank AGGP AGGN VTUNE BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BAND TRIM0 TRIM1 TRIM2 TRIM3
+ IBIAS TEST_EN LO_P LO_N CLK_DIV VDD VDDD VSS
xvco tankp tankn VTUNE BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BAND TRIM0 TRIM1 TRIM2 TRIM3
+ IBIAS TEST_EN LO_P LO_N CLK_DIV VDD VDDD VSS vco
xcoil tankp tankn AGGP AGGN clover
.ends kultank
