* WILCA phase generator

.subckt phase_gen CLKS CLKB PD RST_N TRK0 TRK1 PHASE CLKSG CLKBG VDD VSS

* Sample clock input
XCLKSB clks_n CLKS PD VDD VSS sg13g2_nor2_1
XCLKSI clks_in clks_n VDD VSS sg13g2_inv_1
XCLKSG CLKSG clks_n VDD VSS sg13g2_inv_2

* Bit clock input
XPDB power_up PD VDD VSS sg13g2_inv_1
XCLKBB clkb_n CLKB power_up VDD VSS sg13g2_nand2_1
XCLKBG CLKBG clkb_n VDD VSS sg13g2_inv_2

* Divider reset
XRESET reset_n PD RST_N VDD VSS sg13g2_nor2b_1

* Divide-by-2 register
* state low means that the next CLKS rising edge is channel 0's.
XSTATE state state_n clks_in state_n reset_n VDD VSS sg13g2_dfrbp_1

* Delay the state past the closing of the track gates
XDELAY0 state_late state VDD VSS sg13g2_dlygate4sd1_1 $ the state moves 0.27 ns after CLKS rises at fast_hot, against 0.2 ns needed
XDELAY1 state_late_n state_n VDD VSS sg13g2_dlygate4sd1_1

* Track gates
* CLKS goes straight into both gates, so it alone sets both sampling edges. The state changes
* only after both gates have closed, so neither track signal can pulse during a conversion.
XTRK0 TRK0 state_late PD CLKS VDD VSS sg13g2_nor3_2
XTRK1 TRK1 state_late_n PD CLKS VDD VSS sg13g2_nor3_2

* Phase output
* Retime the state on the CLKS falling edge, so PHASE is stable at every rising edge.
XPHASE phase_state PHASE clks_n state reset_n VDD VSS sg13g2_dfrbp_1

.ends phase_gen
