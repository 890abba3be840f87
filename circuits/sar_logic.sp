* WILCA SAR logic

.subckt sar_logic OUTP OUTN CLKB TRKD DITHER1 DITHER0 CMPCLK
+ DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DD1 DD0 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS

* Track input and comparator clock
XTRACK track_b TRKD VDD VSS sg13g2_inv_2 $ the one cell on TRKD, as the core benches' clock load assumes
XTRACKING tracking track_b VDD VSS sg13g2_inv_1
XGATE clock_b CLKB track_b VDD VSS sg13g2_nand2_2 $ the one cell on CLKB; TRKD only moves while CLKB is low
XCMPCLK CMPCLK clock_b comparing VDD VSS sg13g2_nor2b_2 $ stops after the 10th comparison, drives the comparator's clock inverters

* Decision parity
* The parity toggles once both comparator outputs are low again. Odd and even decisions reach the bit
* latches on separate lines, so the latches that a decision releases cannot take that same decision.
XIDLE idle OUTP OUTN VDD VSS sg13g2_nor2_1
XPARITY parity parity_b idle parity_b track_b VDD VSS sg13g2_dfrbp_1

* Decision lines
XPODD decide_p_odd OUTP parity_b VDD VSS sg13g2_and2_2 $ five latches; A is the faster input and the lighter load on OUTP
XNODD decide_n_odd OUTN parity_b VDD VSS sg13g2_and2_2
XPEVEN decide_p_even OUTP parity VDD VSS sg13g2_and2_2 $ four latches and the last decision
XNEVEN decide_n_even OUTN parity VDD VSS sg13g2_and2_2

* Bit latches
* Each bit is held reset until the bit before it is decided, and a set side locks out the other, so a
* later decision on the same line cannot change it. The reset reaches the bits one after another when
* tracking starts, within about 20 gate delays. Every output gate is a nor2_2, because its rise through
* two series PMOS takes most of the time from a decision to the DAC switch.

* Bit 9, odd decision
XLP8 latch_p8 decide_p_odd latch_n8 DP8 VDD VSS sg13g2_a21oi_2 $ doubled on bits 9 and 8, about 20 ps faster at slow_cold
XDP8 DP8 tracking latch_p8 VDD VSS sg13g2_nor2_2
XLN8 latch_n8 decide_n_odd latch_p8 DN8 VDD VSS sg13g2_a21oi_2
XDN8 DN8 tracking latch_n8 VDD VSS sg13g2_nor2_2
XU8 undecided8 DP8 DN8 VDD VSS sg13g2_nor2_1

* Bit 8, even decision
XLP7 latch_p7 decide_p_even latch_n7 DP7 VDD VSS sg13g2_a21oi_2
XDP7 DP7 undecided8 latch_p7 VDD VSS sg13g2_nor2_2
XLN7 latch_n7 decide_n_even latch_p7 DN7 VDD VSS sg13g2_a21oi_2
XDN7 DN7 undecided8 latch_n7 VDD VSS sg13g2_nor2_2
XU7 undecided7 DP7 DN7 VDD VSS sg13g2_nor2_1

* Bit 7, odd decision
XLP6 latch_p6 decide_p_odd latch_n6 DP6 VDD VSS sg13g2_a21oi_1
XDP6 DP6 undecided7 latch_p6 VDD VSS sg13g2_nor2_2
XLN6 latch_n6 decide_n_odd latch_p6 DN6 VDD VSS sg13g2_a21oi_1
XDN6 DN6 undecided7 latch_n6 VDD VSS sg13g2_nor2_2
XU6 undecided6 DP6 DN6 VDD VSS sg13g2_nor2_1

* Bit 6, even decision
XLP5 latch_p5 decide_p_even latch_n5 DP5 VDD VSS sg13g2_a21oi_1
XDP5 DP5 undecided6 latch_p5 VDD VSS sg13g2_nor2_2
XLN5 latch_n5 decide_n_even latch_p5 DN5 VDD VSS sg13g2_a21oi_1
XDN5 DN5 undecided6 latch_n5 VDD VSS sg13g2_nor2_2
XU5 undecided5 DP5 DN5 VDD VSS sg13g2_nor2_1

* Bit 5, odd decision
XLP4 latch_p4 decide_p_odd latch_n4 DP4 VDD VSS sg13g2_a21oi_1
XDP4 DP4 undecided5 latch_p4 VDD VSS sg13g2_nor2_2
XLN4 latch_n4 decide_n_odd latch_p4 DN4 VDD VSS sg13g2_a21oi_1
XDN4 DN4 undecided5 latch_n4 VDD VSS sg13g2_nor2_2
XU4 undecided4 DP4 DN4 VDD VSS sg13g2_nor2_1

* Bit 4, even decision
XLP3 latch_p3 decide_p_even latch_n3 DP3 VDD VSS sg13g2_a21oi_1
XDP3 DP3 undecided4 latch_p3 VDD VSS sg13g2_nor2_2
XLN3 latch_n3 decide_n_even latch_p3 DN3 VDD VSS sg13g2_a21oi_1
XDN3 DN3 undecided4 latch_n3 VDD VSS sg13g2_nor2_2
XU3 undecided3 DP3 DN3 VDD VSS sg13g2_nor2_1

* Bit 3, odd decision
XLP2 latch_p2 decide_p_odd latch_n2 DP2 VDD VSS sg13g2_a21oi_1
XDP2 DP2 undecided3 latch_p2 VDD VSS sg13g2_nor2_2
XLN2 latch_n2 decide_n_odd latch_p2 DN2 VDD VSS sg13g2_a21oi_1
XDN2 DN2 undecided3 latch_n2 VDD VSS sg13g2_nor2_2
XU2 undecided2 DP2 DN2 VDD VSS sg13g2_nor2_1

* Bit 2, even decision
XLP1 latch_p1 decide_p_even latch_n1 DP1 VDD VSS sg13g2_a21oi_1
XDP1 DP1 undecided2 latch_p1 VDD VSS sg13g2_nor2_2
XLN1 latch_n1 decide_n_even latch_p1 DN1 VDD VSS sg13g2_a21oi_1
XDN1 DN1 undecided2 latch_n1 VDD VSS sg13g2_nor2_2
XU1 undecided1 DP1 DN1 VDD VSS sg13g2_nor2_1

* Bit 1, odd decision
XLP0 latch_p0 decide_p_odd latch_n0 DP0 VDD VSS sg13g2_a21oi_1
XDP0 DP0 undecided1 latch_p0 VDD VSS sg13g2_nor2_2
XLN0 latch_n0 decide_n_odd latch_p0 DN0 VDD VSS sg13g2_a21oi_1
XDN0 DN0 undecided1 latch_n0 VDD VSS sg13g2_nor2_2
XU0 undecided0 DP0 DN0 VDD VSS sg13g2_nor2_1

* Bit 0, even decision
* No later decision reaches these two latches, since the comparator stops after this one.
XLB0 latch_bit0 decide_p_even bit0 VDD VSS sg13g2_nor2_1
XB0 bit0 undecided0 latch_bit0 VDD VSS sg13g2_nor2_1
XLD latch_decided decide_p_even decide_n_even decided VDD VSS sg13g2_nor3_1
XD decided undecided0 latch_decided VDD VSS sg13g2_nor2_1

* End of conversion
* Comparing falls once the last decision has ended. The code latches then stay open until the 11th
* CLKB rising edge sets the loaded latch. Loaded clears only after the reset has reached bit 0, so the
* code latches stay closed while the bits return to zero at the start of tracking.
XCOMPARING comparing decided parity_b VDD VSS sg13g2_nand2_1
XLOADED loaded clock_b comparing loaded_hold VDD VSS sg13g2_o21ai_1
XHOLD loaded_hold loaded decided VDD VSS sg13g2_nand2_1
XLOAD load comparing loaded VDD VSS sg13g2_nor2_2 $ ten code latches

* Code latches
* A mux2 with its output fed back to A0 is a static latch of 12 transistors, open while S is high.
XC9 CODE9 CODE9 DP8 load VDD VSS sg13g2_mux2_1
XC8 CODE8 CODE8 DP7 load VDD VSS sg13g2_mux2_1
XC7 CODE7 CODE7 DP6 load VDD VSS sg13g2_mux2_1
XC6 CODE6 CODE6 DP5 load VDD VSS sg13g2_mux2_1
XC5 CODE5 CODE5 DP4 load VDD VSS sg13g2_mux2_1
XC4 CODE4 CODE4 DP3 load VDD VSS sg13g2_mux2_1
XC3 CODE3 CODE3 DP2 load VDD VSS sg13g2_mux2_1
XC2 CODE2 CODE2 DP1 load VDD VSS sg13g2_mux2_1
XC1 CODE1 CODE1 DP0 load VDD VSS sg13g2_mux2_1
XC0 CODE0 CODE0 bit0 load VDD VSS sg13g2_mux2_1

* Dither capture
* Capture in the first 0.4 ns of tracking, midway between controller updates. A window that waited
* for the last decision missed the first conversion after power-up, which then took the dither
* that its hold latches had come up with.
XCAPTURE capture track_b tracking_late VDD VSS sg13g2_nor2_1
XDH1 dither_held1 dither_held1 DITHER1 capture VDD VSS sg13g2_mux2_1
XDH0 dither_held0 dither_held0 DITHER0 capture VDD VSS sg13g2_mux2_1

* Dither release
* Release the dither caps after the switch opens, and clear them at once when tracking starts.
XLATE tracking_late tracking VDD VSS sg13g2_dlygate4sd1_1 $ the shortest delay cell, for about 0.4 ns at tt after the sampling switch is off
XRELEASE release tracking tracking_late VDD VSS sg13g2_nor2_1
XDO1 DD1 dither_held1 release VDD VSS sg13g2_and2_1
XDO0 DD0 dither_held0 release VDD VSS sg13g2_and2_1

.ends sar_logic
