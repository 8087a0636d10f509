* CML divide-by-8
.subckt div8 INP INN OUTP OUTN VBN TEST_EN VDD VSS

* first stage, clocked at the carrier
* Its loads set where it free-runs: at 3.2u it could not follow 5.25 GHz below
* 475 mVpp at fast, above the LO detector's release; at 4.4u it lost slow_hot.
xa1 A2N A2P INP INN A1P A1N TEST_EN VBN VDD VSS cml_latch wclock=6u wdata=10u whold=8u rload=3.8u tail=18 wswitch=20u
xa2 A1P A1N INN INP A2P A2N TEST_EN VBN VDD VSS cml_latch wclock=6u wdata=10u whold=8u rload=3.8u tail=18 wswitch=20u

* Each later stage takes its clock through a level shift, because its clock
* pair would sit in triode at the previous stage's output common mode. The
* resistors halve the DC level towards the bias below, so a stage that stops
* in one state holds the next stage static. The capacitors carry the clock.
xc1 A2P CLOCK2P cap_cmim w=8u l=8u
xc2 A2N CLOCK2N cap_cmim w=8u l=8u
xr1 A2P CLOCK2P VSS rhigh w=0.5u l=8u
xr2 A2N CLOCK2N VSS rhigh w=0.5u l=8u
xr3 CLOCK2P CLOCKBIAS VSS rhigh w=0.5u l=45u
xr4 CLOCK2N CLOCKBIAS VSS rhigh w=0.5u l=45u

* second stage
* When the detector stops the first stage, this stage's clock is held only
* about 0.24 V apart. With an 8u hold pair it then rang at 700 MHz at ss with
* low-ohmic resistors; the 12u hold pair keeps it in one state.
xb1 B2N B2P CLOCK2P CLOCK2N B1P B1N TEST_EN VBN VDD VSS cml_latch wclock=8u wdata=4u whold=12u rload=5.6u tail=11 wswitch=12u
xb2 B1P B1N CLOCK2N CLOCK2P B2P B2N TEST_EN VBN VDD VSS cml_latch wclock=8u wdata=4u whold=12u rload=5.6u tail=11 wswitch=12u

xc3 B2P CLOCK3P cap_cmim w=8u l=8u
xc4 B2N CLOCK3N cap_cmim w=8u l=8u
xr5 B2P CLOCK3P VSS rhigh w=0.5u l=8u
xr6 B2N CLOCK3N VSS rhigh w=0.5u l=8u
xr7 CLOCK3P CLOCKBIAS VSS rhigh w=0.5u l=45u
xr8 CLOCK3N CLOCKBIAS VSS rhigh w=0.5u l=45u

* third stage
* The clock pair loads the coupling capacitors. At 12u it left about 0.39 Vpp
* of clock, and a mismatch sample at slow_fast_rc ran free at a 1.4 GHz clock.
xd1 OUTN OUTP CLOCK3P CLOCK3N D1P D1N TEST_EN VBN VDD VSS cml_latch wclock=8u wdata=3u whold=6u rload=8.3u tail=7 wswitch=8u
xd2 D1P D1N CLOCK3N CLOCK3P OUTP OUTN TEST_EN VBN VDD VSS cml_latch wclock=8u wdata=3u whold=6u rload=8.3u tail=7 wswitch=8u

* clock bias replica, off with TEST_EN low
xm1 SINK VBN VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 MIRROR TEST_EN SINK VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 MIRROR MIRROR VDD VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4 MIRROR TEST_EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5 CLOCKBIAS MIRROR VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6 CLOCKBIAS CLOCKBIAS SOURCE VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr9 SOURCE VSS VSS rppd w=0.5u l=20u

* wire loads
xw1 CLOCK2P VSS cparasitic c=3f
xw2 CLOCK2N VSS cparasitic c=3f
xw3 CLOCK3P VSS cparasitic c=3f
xw4 CLOCK3N VSS cparasitic c=3f
xw5 OUTP VSS cparasitic c=5f
xw6 OUTN VSS cparasitic c=5f
.ends div8
