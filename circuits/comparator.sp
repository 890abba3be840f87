* StrongARM comparator

.subckt comparator INP INN CLK OUTP OUTN VDD VSS

* Clock inverters
XC1N clock1 CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about one kit input of load on CLK
XC1P clock1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2N clock2 clock1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fanout of two to four per stage
XC2P clock2 clock1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC3N reset clock2 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the tail gate and four reset switches
XC3P reset clock2 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Tail and input pair
XMT tail reset VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ a switch, so that the tail node stays high enough for 0.50 V common mode at 1.08 V
XM1 drain_p INP tail VDD sg13_lv_pmos w=12u l=0.2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ wide for current at 0.50 V common mode, 2.4 um2 for matching
XM2 drain_n INN tail VDD sg13_lv_pmos w=12u l=0.2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* Latch
* Near 0 V common mode the input pair runs at a large overdrive and has little gain before the latch
* takes over, so the latch mismatch sets most of the offset shift. These devices are long for matching.
XM3 latch_p latch_n drain_p VDD sg13_lv_pmos w=3u l=0.2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4 latch_n latch_p drain_n VDD sg13_lv_pmos w=3u l=0.2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM5 latch_p latch_n VSS VSS sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 latch_n latch_p VSS VSS sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Reset switches
XR1 drain_p reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the nodes within the 3 ns low phase with little load
XR2 drain_n reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR3 latch_p reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR4 latch_n reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XR5 tail reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the input pair off, so that its gate load on the DAC stays linear

* Output buffers, identical on both sides
XB1N buffer_p latch_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load on the latch
XB1P buffer_p latch_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB2N OUTP buffer_p VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ four kit inputs and wire, about 20 fF
XB2P OUTP buffer_p VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB3N buffer_n latch_p VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB3P buffer_n latch_p VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB4N OUTN buffer_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB4P OUTN buffer_n VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends comparator
