* Preamplified StrongARM comparator

.subckt comparator INP INN CLK TRKD VBP OUTP OUTN VDD VSS

* Preamplifier tail
XPtail common VBP VDD VDD sg13_lv_pmos w=19.2u l=3u ng=6 as=4.37p ad=3.65p ps=26.18u pd=21.02u $ 0.4 of the bias diode for 4 uA; 3 um long, because the common source moves 0.5 V over a conversion and a 2 um tail changed its current by 5.7 percent at slow_cold

* Preamplifier pair
* The n-well is tied to the common source, so the pair's threshold and gate charge do not move with
* the input common mode, which walks from 0.50 V to 0.015 V within a conversion.
XPinp preamp_n INP common common sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.4 um2 of gate, because the gate charge that the input steers bends the transfer near mid-scale, and a 6u pair left codes 481 and 542 1.3 LSB off a fitted sine; 0.2 um long, since the drain-induced barrier lowering of a 0.13 um pair moved the offset by 2 mV as the source rose 0.5 V
XPinn preamp_p INN common common sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Preamplifier loads
XRloadp preamp_p VSS VSS rppd w=0.5u l=105u $ about 50 kohm at fast_hot, where the pair's source sits lowest at 0 V common mode, so the pair stays saturated there
XRloadn preamp_n VSS VSS rppd w=0.5u l=105u

* Second preamplifier stage
* Its input common mode is the first stage's output, near 0.1 V at every input common mode, so its
* offset does not move over a conversion and its tail keeps 0.3 V of headroom or more.
XPtail_second second_common VBP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ W/L of 20 against the bias diode's 16 gives about 10 uA, as the short channel carries less than its ratio. 0.5 um long, which the headroom allows, so it puts only 5 um2 of gate on VBP
XPinp_second second_n preamp_p second_common VDD sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small gate, so the first stage settles within a bit period. The n-well sits at VDD, whose body effect lifts the common source and keeps the pair saturated under its 0.25 V outputs
XPinn_second second_p preamp_n second_common VDD sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRloadp_second second_p VSS VSS rppd w=0.5u l=100u $ about 0.25 V of output common mode at 5 uA, for a stage gain near 3 with 0.2 V of saturation margin at fast_hot
XRloadn_second second_n VSS VSS rppd w=0.5u l=100u

* Output short while tracking
* TRKD reaches this delay and the sampling switches together. The short is released about 0.3 ns
* after the switches open, so outputs saturated by the input at the hold edge cannot carry it into
* the held charge through the pair's gate-drain overlap.
XNdelay tracking TRKD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, one small load on TRKD
XPdelay tracking TRKD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up into the plate below sets the release delay
XCdelay tracking VSS cap_cmim w=3.5u l=3.5u $ about 20 fF for 0.3 ns at tt
XNrelease short tracking VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPrelease short tracking VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives one small gate
XNshort preamp_p short preamp_n VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 1 kohm against the 22 kohm loads, with little load on the outputs

* Second-stage short after each decision
* The latch's input pair kicks the second stage's outputs by up to 0.4 V when it decides and when it
* resets, and an overload drives the stage to its rails. Recovering through two stages, the decision
* after an overload went wrong at slow_cold. Once either latch node has risen, the outputs are
* shorted until the latch resets, so each decision starts from balanced outputs.
XPdone_p done buffer_p VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, one small load on each buffer node
XPdone_n done buffer_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdone_p done buffer_p done_stack VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdone_n done_stack buffer_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNsettle second_p done second_n VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 1 kohm against the 50 kohm loads, with little load on the outputs

* Clock inverters
XC1N clock1 CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about one kit input of load on CLK
XC1P clock1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2N clock2 clock1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fanout of two to four per stage
XC2P clock2 clock1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC3N reset clock2 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the tail gate and four reset switches
XC3P reset clock2 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Latch tail and input pair
XMT tail reset VDD VDD sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ a switch; 0.2 um long, because with a 0.13 um switch the latch offset seen through the preamplifier moved 0.53 mV with common mode in one of five samples
XM1 drain_p second_p tail VDD sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ small, so each second-stage output carries little load and recovers within a bit period
XM2 drain_n second_n tail VDD sg13_lv_pmos w=4u l=0.2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* Latch
XM3 latch_p latch_n drain_p VDD sg13_lv_pmos w=3u l=0.2u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ small; a latch of twice the area decided 0.36 ns later at tt and moved the offset more with common mode
XM4 latch_n latch_p drain_n VDD sg13_lv_pmos w=3u l=0.2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM5 latch_p latch_n VSS VSS sg13_lv_nmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.4 um long, which slows regeneration at fast_hot to a time constant near 65 ps and hardly at slow_cold. At 0.2 um (32 ps), gear with 0.1 ns steps tipped the latch the wrong way
XM6 latch_n latch_p VSS VSS sg13_lv_nmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Reset switches
XR1 drain_p reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the nodes within the 3 ns low phase with little load
XR2 drain_n reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR3 latch_p reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR4 latch_n reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Output buffers, identical on both sides
XB1N buffer_p latch_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load on the latch, and one input of the second-stage short
XB1P buffer_p latch_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB2N OUTP buffer_p VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ four kit inputs and wire, about 20 fF
XB2P OUTP buffer_p VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB3N buffer_n latch_p VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB3P buffer_n latch_p VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB4N OUTN buffer_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB4P OUTN buffer_n VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends comparator
