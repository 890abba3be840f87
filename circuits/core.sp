* WILCA core

.subckt core CLKS CLKB PD RST_N IBIAS TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
+ TRKD0 TRKD1 PHASE CLKSG CLKBG VBP VDD VSS

Xbias IBIAS PD VBN VBP VDD VSS bias
Xphase CLKS CLKB PD RST_N TRK0 TRK1 PHASE CLKSG CLKBG VDD VSS phase_gen

* Delay lines
* Both lines are the same netlist. Channel 0 is held at code 16.
Xline0 TRK0 TRKD0 VDD VSS VSS VSS VSS VBN PD VDD VSS delay_line
Xline1 TRK1 TRKD1 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 VBN PD VDD VSS delay_line

.ends core
