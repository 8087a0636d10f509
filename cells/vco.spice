* kultank VCO: core, LO buffer, test path and bias, coil pins out
.subckt vco TANKP TANKN VTUNE BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BAND TRIM0 TRIM1 TRIM2 TRIM3
+ IBIAS TEST_EN LO_P LO_N CLK_DIV VDD VDDD VSS

* core
xcore TANKP TANKN VTUNE BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 BAND TRIM0 TRIM1 TRIM2 TRIM3
+ vbp vgp VDD VSS vco_core

* bias
xbias IBIAS vbp vbn vgp VDD VSS bias

* LO buffer
xbuffer TANKP TANKN LO_P LO_N vbn VDD VSS lo_buffer

* test path
xpreamp LO_P LO_N pre_p pre_n vbn VDD VSS div_preamp
xdivider pre_p pre_n div_p div_n vbn TEST_EN VDD VSS div8
xconverter div_p div_n CLK_DIV vbn TEST_EN VDD VDDD VSS cml2cmos

* wire loads between blocks, 0.15 fF/um
xw_tankp TANKP VSS cparasitic c=4f    $ buffer tap, 25 um
xw_tankn TANKN VSS cparasitic c=4f
xw_lop LO_P VSS cparasitic c=6f       $ pre-amp tap, 40 um
xw_lon LO_N VSS cparasitic c=6f
xw_prep pre_p VSS cparasitic c=3f     $ 20 um
xw_pren pre_n VSS cparasitic c=3f
xw_divp div_p VSS cparasitic c=5f     $ 30 um
xw_divn div_n VSS cparasitic c=5f
xw_clk CLK_DIV VSS cparasitic c=15f   $ to the counter, 100 um
xw_vbn vbn VSS cparasitic c=45f       $ four blocks, 300 um
.ends vco
