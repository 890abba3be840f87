* WILCA analog macro

.subckt wilca_analog VINP VINN CLKS CLKB PD RST_N IBIAS
+ TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 DITHER1 DITHER0
+ CODE0_9 CODE0_8 CODE0_7 CODE0_6 CODE0_5 CODE0_4 CODE0_3 CODE0_2 CODE0_1 CODE0_0
+ CODE1_9 CODE1_8 CODE1_7 CODE1_6 CODE1_5 CODE1_4 CODE1_3 CODE1_2 CODE1_1 CODE1_0
+ PHASE CLKSG VREF VDD VSS

Xcore CLKS CLKB PD RST_N IBIAS TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
+ TRKD0 TRKD1 PHASE CLKSG CLKBG VBP VDD VSS core

Xchannel0 VINP VINN TRKD0 CLKBG DITHER1 DITHER0
+ CODE0_9 CODE0_8 CODE0_7 CODE0_6 CODE0_5 CODE0_4 CODE0_3 CODE0_2 CODE0_1 CODE0_0
+ VBP VREF VDD VSS channel

Xchannel1 VINP VINN TRKD1 CLKBG DITHER1 DITHER0
+ CODE1_9 CODE1_8 CODE1_7 CODE1_6 CODE1_5 CODE1_4 CODE1_3 CODE1_2 CODE1_1 CODE1_0
+ VBP VREF VDD VSS channel

* Wire loads
Cvbp VBP VSS 20f $ estimated wire load, bias to both comparators

* Reference decoupling
XCVREF VREF VSS cap_cmim w=31u l=31u $ about 2 pF of reference decoupling, without which the pin holds only junctions behind its 10 ohm feed
.ends wilca_analog
