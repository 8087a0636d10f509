* PMOS current header, 8 fixed slices and a binary trim
.subckt vco_header VTOP VBP TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* trim decode
XIN0 ENB0 TRIM0 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP0 ENB0 TRIM0 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN1 ENB1 TRIM1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP1 ENB1 TRIM1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN2 ENB2 TRIM2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP2 ENB2 TRIM2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN3 ENB3 TRIM3 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP3 ENB3 TRIM3 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Each slice is a 32u/0.3u mirror, in moderate inversion to work from 150 mV,
* with a 6u switch in its drain, so a trim step never moves charge on VBP.
* The slices of one weight are netlisted as one device of their summed width.

* fixed slices, 8 x 80 uA
XMS8 DF VBP VDD VDD sg13_lv_pmos w=256u l=0.3u ng=64 as=49.84p ad=48.64p ps=288.9u pd=280.3u
XMWF VTOP VSS DF VDD sg13_lv_pmos w=48u l=0.13u ng=16 as=9.12p ad=10.02p ps=54.08u pd=60.68u

* TRIM0, 1 slice
XMS0 D0 VBP VDD VDD sg13_lv_pmos w=32u l=0.3u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMW0 VTOP ENB0 D0 VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.14p ad=2.04p ps=6.76u pd=13.36u

* TRIM1, 2 slices
XMS1 D1 VBP VDD VDD sg13_lv_pmos w=64u l=0.3u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMW1 VTOP ENB1 D1 VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=2.28p ad=3.18p ps=13.52u pd=20.12u

* TRIM2, 4 slices
XMS2 D2 VBP VDD VDD sg13_lv_pmos w=128u l=0.3u ng=32 as=25.52p ad=24.32p ps=148.8u pd=140.2u
XMW2 VTOP ENB2 D2 VDD sg13_lv_pmos w=24u l=0.13u ng=8 as=4.56p ad=5.46p ps=27.04u pd=33.64u

* TRIM3, 8 slices
XMS3 D3 VBP VDD VDD sg13_lv_pmos w=256u l=0.3u ng=64 as=49.84p ad=48.64p ps=288.9u pd=280.3u
XMW3 VTOP ENB3 D3 VDD sg13_lv_pmos w=48u l=0.13u ng=16 as=9.12p ad=10.02p ps=54.08u pd=60.68u

.ends vco_header
