* WILCA SAR logic

.subckt sar_logic OUTP OUTN CLKB TRKD DITHER1 DITHER0 CMPCLK
+ DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ DD1 DD0 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS

* Track input and comparator clock
XTRACK track_b TRKD VDD VSS sg13g2_inv_2 $ the one cell on TRKD
XGATE clock_b CLKB track_b VDD VSS sg13g2_nand2_1 $ the one cell on CLKB; TRKD only moves while CLKB is low
XCMPCLK CMPCLK clock_b done VDD VSS sg13g2_nor2_2 $ stops after the 11th comparison, drives the comparator's clock inverters

* Reset while tracking
XRESETC reset_count track_b VDD VSS sg13g2_buf_2 $ six counter resets and two dither gates
XRESETB reset_bits track_b VDD VSS sg13g2_buf_4 $ 19 bit latches

* Comparator outputs
XOUTP outp_buffered OUTP VDD VSS sg13g2_buf_2 $ ten set gates behind it
XOUTN outn_buffered OUTN VDD VSS sg13g2_buf_2 $ matches the OUTP load
XVALID valid_b outp_buffered outn_buffered VDD VSS sg13g2_nor2_1

* Johnson counter of decisions
* It advances when a decision ends (VALID falls), so its state is steady while the next one is made,
* and each state decodes from two adjacent flops without glitches.
XQ1 q1 q1_b valid_b q6_b reset_count VDD VSS sg13g2_dfrbp_1
XQ2 q2 q2_b valid_b q1 reset_count VDD VSS sg13g2_dfrbp_1
XQ3 q3 q3_b valid_b q2 reset_count VDD VSS sg13g2_dfrbp_1
XQ4 q4 q4_b valid_b q3 reset_count VDD VSS sg13g2_dfrbp_1
XQ5 q5 q5_b valid_b q4 reset_count VDD VSS sg13g2_dfrbp_1
XQ6 q6 q6_b valid_b q5 reset_count VDD VSS sg13g2_dfrbp_1

* Decode state 10 (code window) and state 11 (done)
XWINDOW window q4 q5_b VDD VSS sg13g2_nor2_2 $ gates ten output latches
XDONE done q5 q6_b VDD VSS sg13g2_nor2_1

* Bit latches
* Decision k is made in state k-1, sets the latch of the higher side at once, and so switches
* the 2^(9-k) caps within a few gate delays of the comparison.
XSP1 set_p1 q1_b q6_b outp_buffered VDD VSS sg13g2_nand3_1
XLP1 DP8 set_p1 hold_p1 VDD VSS sg13g2_nand2_2 $ drives the 256-unit driver
XHP1 hold_p1 DP8 reset_bits VDD VSS sg13g2_nand2_1
XSN1 set_n1 q1_b q6_b outn_buffered VDD VSS sg13g2_nand3_1
XLN1 DN8 set_n1 hold_n1 VDD VSS sg13g2_nand2_2 $ drives the 256-unit driver
XHN1 hold_n1 DN8 reset_bits VDD VSS sg13g2_nand2_1
XSP2 set_p2 q1 q2_b outp_buffered VDD VSS sg13g2_nand3_1
XLP2 DP7 set_p2 hold_p2 VDD VSS sg13g2_nand2_1
XHP2 hold_p2 DP7 reset_bits VDD VSS sg13g2_nand2_1
XSN2 set_n2 q1 q2_b outn_buffered VDD VSS sg13g2_nand3_1
XLN2 DN7 set_n2 hold_n2 VDD VSS sg13g2_nand2_1
XHN2 hold_n2 DN7 reset_bits VDD VSS sg13g2_nand2_1
XSP3 set_p3 q2 q3_b outp_buffered VDD VSS sg13g2_nand3_1
XLP3 DP6 set_p3 hold_p3 VDD VSS sg13g2_nand2_1
XHP3 hold_p3 DP6 reset_bits VDD VSS sg13g2_nand2_1
XSN3 set_n3 q2 q3_b outn_buffered VDD VSS sg13g2_nand3_1
XLN3 DN6 set_n3 hold_n3 VDD VSS sg13g2_nand2_1
XHN3 hold_n3 DN6 reset_bits VDD VSS sg13g2_nand2_1
XSP4 set_p4 q3 q4_b outp_buffered VDD VSS sg13g2_nand3_1
XLP4 DP5 set_p4 hold_p4 VDD VSS sg13g2_nand2_1
XHP4 hold_p4 DP5 reset_bits VDD VSS sg13g2_nand2_1
XSN4 set_n4 q3 q4_b outn_buffered VDD VSS sg13g2_nand3_1
XLN4 DN5 set_n4 hold_n4 VDD VSS sg13g2_nand2_1
XHN4 hold_n4 DN5 reset_bits VDD VSS sg13g2_nand2_1
XSP5 set_p5 q4 q5_b outp_buffered VDD VSS sg13g2_nand3_1
XLP5 DP4 set_p5 hold_p5 VDD VSS sg13g2_nand2_1
XHP5 hold_p5 DP4 reset_bits VDD VSS sg13g2_nand2_1
XSN5 set_n5 q4 q5_b outn_buffered VDD VSS sg13g2_nand3_1
XLN5 DN4 set_n5 hold_n5 VDD VSS sg13g2_nand2_1
XHN5 hold_n5 DN4 reset_bits VDD VSS sg13g2_nand2_1
XSP6 set_p6 q5 q6_b outp_buffered VDD VSS sg13g2_nand3_1
XLP6 DP3 set_p6 hold_p6 VDD VSS sg13g2_nand2_1
XHP6 hold_p6 DP3 reset_bits VDD VSS sg13g2_nand2_1
XSN6 set_n6 q5 q6_b outn_buffered VDD VSS sg13g2_nand3_1
XLN6 DN3 set_n6 hold_n6 VDD VSS sg13g2_nand2_1
XHN6 hold_n6 DN3 reset_bits VDD VSS sg13g2_nand2_1
XSP7 set_p7 q1 q6 outp_buffered VDD VSS sg13g2_nand3_1
XLP7 DP2 set_p7 hold_p7 VDD VSS sg13g2_nand2_1
XHP7 hold_p7 DP2 reset_bits VDD VSS sg13g2_nand2_1
XSN7 set_n7 q1 q6 outn_buffered VDD VSS sg13g2_nand3_1
XLN7 DN2 set_n7 hold_n7 VDD VSS sg13g2_nand2_1
XHN7 hold_n7 DN2 reset_bits VDD VSS sg13g2_nand2_1
XSP8 set_p8 q1_b q2 outp_buffered VDD VSS sg13g2_nand3_1
XLP8 DP1 set_p8 hold_p8 VDD VSS sg13g2_nand2_1
XHP8 hold_p8 DP1 reset_bits VDD VSS sg13g2_nand2_1
XSN8 set_n8 q1_b q2 outn_buffered VDD VSS sg13g2_nand3_1
XLN8 DN1 set_n8 hold_n8 VDD VSS sg13g2_nand2_1
XHN8 hold_n8 DN1 reset_bits VDD VSS sg13g2_nand2_1
XSP9 set_p9 q2_b q3 outp_buffered VDD VSS sg13g2_nand3_1
XLP9 DP0 set_p9 hold_p9 VDD VSS sg13g2_nand2_1
XHP9 hold_p9 DP0 reset_bits VDD VSS sg13g2_nand2_1
XSN9 set_n9 q2_b q3 outn_buffered VDD VSS sg13g2_nand3_1
XLN9 DN0 set_n9 hold_n9 VDD VSS sg13g2_nand2_1
XHN9 hold_n9 DN0 reset_bits VDD VSS sg13g2_nand2_1
XSP10 set_p10 q3_b q4 outp_buffered VDD VSS sg13g2_nand3_1
XLP10 bit0 set_p10 hold_p10 VDD VSS sg13g2_nand2_1
XHP10 hold_p10 bit0 reset_bits VDD VSS sg13g2_nand2_1

* Output latches, open in state 10 only
XC9 CODE9 DP8 window VDD VSS sg13g2_dlhq_1
XC8 CODE8 DP7 window VDD VSS sg13g2_dlhq_1
XC7 CODE7 DP6 window VDD VSS sg13g2_dlhq_1
XC6 CODE6 DP5 window VDD VSS sg13g2_dlhq_1
XC5 CODE5 DP4 window VDD VSS sg13g2_dlhq_1
XC4 CODE4 DP3 window VDD VSS sg13g2_dlhq_1
XC3 CODE3 DP2 window VDD VSS sg13g2_dlhq_1
XC2 CODE2 DP1 window VDD VSS sg13g2_dlhq_1
XC1 CODE1 DP0 window VDD VSS sg13g2_dlhq_1
XC0 CODE0 bit0 window VDD VSS sg13g2_dlhq_1

* Dither
* Capture at the start of tracking, midway between controller updates.
XTIE tie_high VDD VSS sg13g2_tiehi
XDCLK dither_clock track_b VDD VSS sg13g2_inv_1
XDH1 dither_held1 dither_clock DITHER1 tie_high VDD VSS sg13g2_dfrbpq_1
XDH0 dither_held0 dither_clock DITHER0 tie_high VDD VSS sg13g2_dfrbpq_1

* Release the dither caps after the switch opens, and clear them at once when tracking starts.
XDG1 dither_gated1 dither_held1 track_b VDD VSS sg13g2_and2_1
XDL1 dither_late1 dither_gated1 VDD VSS sg13g2_dlygate4sd3_1 $ about 0.4 ns, after the sampling switch is off
XDO1 DD1 dither_late1 track_b VDD VSS sg13g2_and2_1
XDG0 dither_gated0 dither_held0 track_b VDD VSS sg13g2_and2_1
XDL0 dither_late0 dither_gated0 VDD VSS sg13g2_dlygate4sd3_1 $ about 0.4 ns, after the sampling switch is off
XDO0 DD0 dither_late0 track_b VDD VSS sg13g2_and2_1

.ends sar_logic
