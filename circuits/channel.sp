* WILCA channel
.subckt channel VINP VINN TRKD CLKB DITHER1 DITHER0 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VBP VREF VDD VSS

* sampling switches
Xswitchp VINP TOPP TRKD VDD VSS bootstrap
Xswitchn VINN TOPN TRKD VDD VSS bootstrap

* DAC sides, dither on the P side only
Xdacp TOPP DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DD1 DD0 TRKD VREF VSS cdac
Xdacn TOPN DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VSS VSS TRKD VREF VSS cdac

* comparator and sequencer
Xcomparator TOPP TOPN CMPCLK TRKD VBP OUTP OUTN VDD VSS comparator
Xsar OUTP OUTN CLKB TRKD DITHER1 DITHER0 CMPCLK
+ DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DD1 DD0 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS sar_logic
.ends channel
