* WILCA core fixture
* The including deck drives trimsource4 to trimsource0 and runs the analysis. Channel 0 samples
* at 75 ns + 100 ns k and channel 1 50 ns later.
.include $ROOT/circuits/core.sp
.include $ROOT/bench/clock_load.inc

* Supplies and bias
VDD vdd 0 {vdd}
VINS insource 0 0.5
IBIAS 0 ibias 10u

* Clocks, 100 ps edges through 50 ohm
VCLKS clkssource 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
RCLKS clkssource clks 50
* Hold CLKB low, since it reaches no node of the sampling path and its edges triple the run time
VCLKB clkbsource 0 0
RCLKB clkbsource clkb 50

* Reset released while CLKS is low, so the edge at 75 ns is channel 0's
VRST rstsource 0 pwl(0 0 60n 0 60.1n {vdd})
RRST rstsource rst_n 50
VPD pdsource 0 0
RPD pdsource pd 50

* Trim code through kit buffers
XB4 trim4 trimsource4 vdd 0 sg13g2_buf_1
XB3 trim3 trimsource3 vdd 0 sg13g2_buf_1
XB2 trim2 trimsource2 vdd 0 sg13g2_buf_1
XB1 trim1 trimsource1 vdd 0 sg13g2_buf_1
XB0 trim0 trimsource0 vdd 0 sg13g2_buf_1

Xcore clks clkb pd rst_n ibias trim4 trim3 trim2 trim1 trim0
+ trkd0 trkd1 phase clksg clkbg vbp vdd 0 core

* Channel clock loads
XL0 trkd0 insource vdd 0 channel_clock_load
XL1 trkd1 insource vdd 0 channel_clock_load

* Bit clock, controller clock and PHASE loads
XK0 clkb_load0 clkbg vdd vdd 0 sg13g2_nand2_2
XK1 clkb_load1 clkbg vdd vdd 0 sg13g2_nand2_2
Cclkbg clkbg 0 20f $ estimated wire load to both channels
XK2 clks_load clksg vdd 0 sg13g2_buf_1
XK3 phase_load phase vdd 0 sg13g2_buf_1

* Preamplifier bias load of both channels, first and second stages
XTAIL0 tail0 vbp vdd vdd sg13_lv_pmos w=19.2u l=3u ng=6 as=4.37p ad=3.65p ps=26.18u pd=21.02u
XTAIL1 tail1 vbp vdd vdd sg13_lv_pmos w=19.2u l=3u ng=6 as=4.37p ad=3.65p ps=26.18u pd=21.02u
XSECOND0 second0 vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XSECOND1 second1 vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
RTAIL0 tail0 0 110k $ holds each drain near the level of a common source
RTAIL1 tail1 0 110k
RSECOND0 second0 0 65k
RSECOND1 second1 0 65k
Cvbp vbp 0 20f $ estimated wire load to both channels

* Give floating nodes a DC path of 1 Gohm, without which the operating point can fail under mismatch
.option rshunt=1e9

* Tighten the truncation error, which otherwise scatters edge times by 0.4 ps at slow_cold
.option trtol=3

.save v(clks) v(phase) v(xcore.trk0) v(xcore.trk1) v(trkd0) v(trkd1) v(xcore.xphase.state_late) v(xcore.xphase.state_late_n)
