* WILCA core

.subckt core CLKS CLKB PD RST_N IBIAS TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0
+ TRKD0 TRKD1 PHASE CLKSG CLKBG VBP VDD VSS

Xbias IBIAS PD VBN VBP VDD VSS bias
Xphase CLKS CLKB PD RST_N TRK0 TRK1 PHASE CLKSG CLKBG VDD VSS phase_gen

* Delay lines
* Both lines are the same netlist with the same wire loads. Channel 0 is held at code 16.
Xline0 TRK0 TRKD0 VDD VSS VSS VSS VSS VBN VDD VSS delay_line
Xline1 TRK1 TRKD1 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 VBN VDD VSS delay_line

* Wire loads
Ctrk0 TRK0 VSS 5f $ estimated wire load, phase generator to line 0
Ctrk1 TRK1 VSS 5f $ estimated wire load, phase generator to line 1
Ctrkd0 TRKD0 VSS 20f $ estimated wire load, line 0 to channel 0
Ctrkd1 TRKD1 VSS 20f $ estimated wire load, line 1 to channel 1
Cvbn VBN VSS 10f $ estimated wire load, bias to both lines

.ends core
