* WILCA delay line

.subckt delay_line TRK TRKD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBN PD VDD VSS

* Input buffer
XPinput drive TRK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ lifts the switch gate within 30 ps of TRK falling, since this edge starts the sampling edge
XNinput drive TRK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u

* Starved stage
* Only the pull-down is starved, so only the falling edge of TRKD moves with the trim.
XPcharge ramp drive VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ recharges the ramp node and the unit caps within the 25 ns track window, kept small for its drain load
XNswitch ramp drive tail VSS sg13_lv_nmos w=22u l=0.13u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u $ scaled with the mirror, so it leaves the mirror about 0.35 V of drain voltage at the trip point
XNstarve tail VBN VSS VSS sg13_lv_nmos w=56.96u l=0.5u ng=32 as=11.36p ad=10.82p ps=73.28u pd=69.12u $ 32 fingers of 1.78 um, about 1.5 mA during the edge at tt, since each step carries its gate's channel as well as its unit cap. Wide fingers keep the mirror row short, and against the diode's narrow finger they carry more at slow_cold than at fast_hot, which narrows the spread of the step between corners
XNpowerdown tail PD VSS VSS sg13_lv_nmos w=3.56u l=0.5u ng=2 as=1.22p ad=0.676p ps=8.48u pd=4.32u $ holds the ramp at VSS in power-down, where the clamped mirror left it floating near the sharpening inverter's threshold. It takes the place of the dummy at its end of the mirror row, so it keeps the dummy's two fingers

* Output buffer
XPsharpen sharp ramp VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u $ trips near half the supply, so the step tracks the supply like the unit cap
XNsharpen sharp ramp VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XPoutput TRKD sharp VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XNoutput TRKD sharp VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ falls in about 70 ps into two sampling switches, the sequencer and 20 fF of wire

* Trim banks
* Bank k holds 2^k units, each a unit cap on its own plate behind its own transmission gate, so
* every unit has the same RC whatever the bank. A minimum dummy pair joins the ramp node for each
* unit whose bank is off. Each step is one unit cap and the channel of one unit gate, less that of
* one dummy pair, and since every unit carries its own gate the step is the same at every carry.
* Minimum unit gates left about half of each unit's charge behind at the trip point at slow_cold,
* so their threshold mismatch moved each step, and the gates are four times minimum. Gates and caps
* are each their own instance, so their mismatch averages over the units as it would on silicon.
* The drivers are m copies sharing one draw, which only moves a static gate level.

* Bank 0, 1 unit
XPinvert0 deselect0 TRIM0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1 $ drivers scale with the bank, so the ramp's kick on the gate nodes is the same for every unit
XNinvert0 deselect0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
XPbuffer0 select0 deselect0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=1
XNbuffer0 select0 deselect0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
XNgate0_0 ramp select0 plate0_0 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u $ four times minimum, which halves the threshold mismatch and quarters the resistance that the unit's charge passes through
XPgate0_0 ramp deselect0 plate0_0 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u $ four times minimum like the NMOS, ramp side shares its diffusion with the dummy
XNdummy0_0 ramp deselect0 spare0_0 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u $ kept at minimum, since a dummy the size of the gate would slow the ramp
XPdummy0_0 ramp select0 spare0_0 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XCunit0_0 plate0_0 VSS cap_cmim w=1.14u l=1.14u $ 1.14 um square, about 2.13 fF

* Bank 1, 2 units
XPinvert1 deselect1 TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XNinvert1 deselect1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=2
XPbuffer1 select1 deselect1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XNbuffer1 select1 deselect1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=2
XNgate1_0 ramp select1 plate1_0 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate1_0 ramp deselect1 plate1_0 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy1_0 ramp deselect1 spare1_0 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy1_0 ramp select1 spare1_0 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate1_1 ramp select1 plate1_1 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate1_1 ramp deselect1 plate1_1 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy1_1 ramp deselect1 spare1_1 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy1_1 ramp select1 spare1_1 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XCunit1_0 plate1_0 VSS cap_cmim w=1.14u l=1.14u
XCunit1_1 plate1_1 VSS cap_cmim w=1.14u l=1.14u

* Bank 2, 4 units
XPinvert2 deselect2 TRIM2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=4
XNinvert2 deselect2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=4
XPbuffer2 select2 deselect2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=4
XNbuffer2 select2 deselect2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=4
XNgate2_0 ramp select2 plate2_0 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate2_0 ramp deselect2 plate2_0 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy2_0 ramp deselect2 spare2_0 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy2_0 ramp select2 spare2_0 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate2_1 ramp select2 plate2_1 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate2_1 ramp deselect2 plate2_1 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy2_1 ramp deselect2 spare2_1 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy2_1 ramp select2 spare2_1 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate2_2 ramp select2 plate2_2 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate2_2 ramp deselect2 plate2_2 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy2_2 ramp deselect2 spare2_2 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy2_2 ramp select2 spare2_2 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate2_3 ramp select2 plate2_3 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate2_3 ramp deselect2 plate2_3 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy2_3 ramp deselect2 spare2_3 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy2_3 ramp select2 spare2_3 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XCunit2_0 plate2_0 VSS cap_cmim w=1.14u l=1.14u
XCunit2_1 plate2_1 VSS cap_cmim w=1.14u l=1.14u
XCunit2_2 plate2_2 VSS cap_cmim w=1.14u l=1.14u
XCunit2_3 plate2_3 VSS cap_cmim w=1.14u l=1.14u

* Bank 3, 8 units
XPinvert3 deselect3 TRIM3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
XNinvert3 deselect3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=8
XPbuffer3 select3 deselect3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=8
XNbuffer3 select3 deselect3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=8
XNgate3_0 ramp select3 plate3_0 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate3_0 ramp deselect3 plate3_0 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy3_0 ramp deselect3 spare3_0 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy3_0 ramp select3 spare3_0 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate3_1 ramp select3 plate3_1 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate3_1 ramp deselect3 plate3_1 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy3_1 ramp deselect3 spare3_1 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy3_1 ramp select3 spare3_1 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate3_2 ramp select3 plate3_2 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate3_2 ramp deselect3 plate3_2 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy3_2 ramp deselect3 spare3_2 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy3_2 ramp select3 spare3_2 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate3_3 ramp select3 plate3_3 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate3_3 ramp deselect3 plate3_3 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy3_3 ramp deselect3 spare3_3 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy3_3 ramp select3 spare3_3 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate3_4 ramp select3 plate3_4 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate3_4 ramp deselect3 plate3_4 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy3_4 ramp deselect3 spare3_4 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy3_4 ramp select3 spare3_4 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate3_5 ramp select3 plate3_5 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate3_5 ramp deselect3 plate3_5 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy3_5 ramp deselect3 spare3_5 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy3_5 ramp select3 spare3_5 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate3_6 ramp select3 plate3_6 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate3_6 ramp deselect3 plate3_6 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy3_6 ramp deselect3 spare3_6 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy3_6 ramp select3 spare3_6 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate3_7 ramp select3 plate3_7 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate3_7 ramp deselect3 plate3_7 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy3_7 ramp deselect3 spare3_7 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy3_7 ramp select3 spare3_7 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XCunit3_0 plate3_0 VSS cap_cmim w=1.14u l=1.14u
XCunit3_1 plate3_1 VSS cap_cmim w=1.14u l=1.14u
XCunit3_2 plate3_2 VSS cap_cmim w=1.14u l=1.14u
XCunit3_3 plate3_3 VSS cap_cmim w=1.14u l=1.14u
XCunit3_4 plate3_4 VSS cap_cmim w=1.14u l=1.14u
XCunit3_5 plate3_5 VSS cap_cmim w=1.14u l=1.14u
XCunit3_6 plate3_6 VSS cap_cmim w=1.14u l=1.14u
XCunit3_7 plate3_7 VSS cap_cmim w=1.14u l=1.14u

* Bank 4, 16 units
XPinvert4 deselect4 TRIM4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=16
XNinvert4 deselect4 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=16
XPbuffer4 select4 deselect4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=16
XNbuffer4 select4 deselect4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=16
XNgate4_0 ramp select4 plate4_0 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate4_0 ramp deselect4 plate4_0 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy4_0 ramp deselect4 spare4_0 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy4_0 ramp select4 spare4_0 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate4_1 ramp select4 plate4_1 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate4_1 ramp deselect4 plate4_1 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy4_1 ramp deselect4 spare4_1 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy4_1 ramp select4 spare4_1 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate4_2 ramp select4 plate4_2 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate4_2 ramp deselect4 plate4_2 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy4_2 ramp deselect4 spare4_2 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy4_2 ramp select4 spare4_2 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate4_3 ramp select4 plate4_3 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate4_3 ramp deselect4 plate4_3 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy4_3 ramp deselect4 spare4_3 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy4_3 ramp select4 spare4_3 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate4_4 ramp select4 plate4_4 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate4_4 ramp deselect4 plate4_4 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy4_4 ramp deselect4 spare4_4 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy4_4 ramp select4 spare4_4 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate4_5 ramp select4 plate4_5 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate4_5 ramp deselect4 plate4_5 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy4_5 ramp deselect4 spare4_5 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy4_5 ramp select4 spare4_5 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate4_6 ramp select4 plate4_6 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate4_6 ramp deselect4 plate4_6 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy4_6 ramp deselect4 spare4_6 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy4_6 ramp select4 spare4_6 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate4_7 ramp select4 plate4_7 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate4_7 ramp deselect4 plate4_7 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy4_7 ramp deselect4 spare4_7 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy4_7 ramp select4 spare4_7 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate4_8 ramp select4 plate4_8 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate4_8 ramp deselect4 plate4_8 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy4_8 ramp deselect4 spare4_8 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy4_8 ramp select4 spare4_8 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate4_9 ramp select4 plate4_9 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate4_9 ramp deselect4 plate4_9 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy4_9 ramp deselect4 spare4_9 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy4_9 ramp select4 spare4_9 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate4_10 ramp select4 plate4_10 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate4_10 ramp deselect4 plate4_10 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy4_10 ramp deselect4 spare4_10 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy4_10 ramp select4 spare4_10 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate4_11 ramp select4 plate4_11 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate4_11 ramp deselect4 plate4_11 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy4_11 ramp deselect4 spare4_11 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy4_11 ramp select4 spare4_11 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate4_12 ramp select4 plate4_12 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate4_12 ramp deselect4 plate4_12 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy4_12 ramp deselect4 spare4_12 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy4_12 ramp select4 spare4_12 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate4_13 ramp select4 plate4_13 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate4_13 ramp deselect4 plate4_13 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy4_13 ramp deselect4 spare4_13 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy4_13 ramp select4 spare4_13 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate4_14 ramp select4 plate4_14 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate4_14 ramp deselect4 plate4_14 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy4_14 ramp deselect4 spare4_14 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy4_14 ramp select4 spare4_14 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XNgate4_15 ramp select4 plate4_15 VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=1.18u
XPgate4_15 ramp deselect4 plate4_15 VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.304p ps=3.88u pd=1.98u
XNdummy4_15 ramp deselect4 spare4_15 VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.038p ps=1.08u pd=0.58u
XPdummy4_15 ramp select4 spare4_15 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.78u
XCunit4_0 plate4_0 VSS cap_cmim w=1.14u l=1.14u
XCunit4_1 plate4_1 VSS cap_cmim w=1.14u l=1.14u
XCunit4_2 plate4_2 VSS cap_cmim w=1.14u l=1.14u
XCunit4_3 plate4_3 VSS cap_cmim w=1.14u l=1.14u
XCunit4_4 plate4_4 VSS cap_cmim w=1.14u l=1.14u
XCunit4_5 plate4_5 VSS cap_cmim w=1.14u l=1.14u
XCunit4_6 plate4_6 VSS cap_cmim w=1.14u l=1.14u
XCunit4_7 plate4_7 VSS cap_cmim w=1.14u l=1.14u
XCunit4_8 plate4_8 VSS cap_cmim w=1.14u l=1.14u
XCunit4_9 plate4_9 VSS cap_cmim w=1.14u l=1.14u
XCunit4_10 plate4_10 VSS cap_cmim w=1.14u l=1.14u
XCunit4_11 plate4_11 VSS cap_cmim w=1.14u l=1.14u
XCunit4_12 plate4_12 VSS cap_cmim w=1.14u l=1.14u
XCunit4_13 plate4_13 VSS cap_cmim w=1.14u l=1.14u
XCunit4_14 plate4_14 VSS cap_cmim w=1.14u l=1.14u
XCunit4_15 plate4_15 VSS cap_cmim w=1.14u l=1.14u

.ends delay_line
