WILCA core, wake-up from power-down with the trim retained
.include $ROOT/circuits/core.sp
.include $ROOT/bench/clock_load.inc

* Timing: both cores sit in power-down with CLKS running until PD falls at 135 ns, while CLKS is
* high. Channel 0 then samples at 175 ns + 100 ns k and channel 1 50 ns later. One core holds
* TRIM1 at 0 and the other at 31, so their skews move in opposite directions while the bias settles.

* Supplies and bias
VDD vdd 0 {vdd}
VINS insource 0 0.5
IBIASLOW 0 ibias_low 10u
IBIASHIGH 0 ibias_high 10u

* Clocks, 100 ps edges through 50 ohm to each core
VCLKS clkssource 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
RCLKSLOW clkssource clks_low 50
RCLKSHIGH clkssource clks_high 50

* Hold CLKB low, since it reaches no node of the sampling path
VCLKB clkbsource 0 0
RCLKBLOW clkbsource clkb_low 50
RCLKBHIGH clkbsource clkb_high 50

* Reset released early, power-down released at 135 ns
VRST rstsource 0 pwl(0 0 10n 0 10.1n {vdd})
RRSTLOW rstsource rst_low 50
RRSTHIGH rstsource rst_high 50
VPD pdsource 0 pwl(0 {vdd} 135n {vdd} 135.1n 0)
RPDLOW pdsource pd_low 50
RPDHIGH pdsource pd_high 50

* Trim codes 0 and 31 through kit buffers
XBLOW4 low_trim4 0 vdd 0 sg13g2_buf_1
XBLOW3 low_trim3 0 vdd 0 sg13g2_buf_1
XBLOW2 low_trim2 0 vdd 0 sg13g2_buf_1
XBLOW1 low_trim1 0 vdd 0 sg13g2_buf_1
XBLOW0 low_trim0 0 vdd 0 sg13g2_buf_1
XBHIGH4 high_trim4 vdd vdd 0 sg13g2_buf_1
XBHIGH3 high_trim3 vdd vdd 0 sg13g2_buf_1
XBHIGH2 high_trim2 vdd vdd 0 sg13g2_buf_1
XBHIGH1 high_trim1 vdd vdd 0 sg13g2_buf_1
XBHIGH0 high_trim0 vdd vdd 0 sg13g2_buf_1

Xlow clks_low clkb_low pd_low rst_low ibias_low low_trim4 low_trim3 low_trim2 low_trim1 low_trim0
+ low_trkd0 low_trkd1 low_phase low_clksg low_clkbg low_vbp vdd 0 core
Xhigh clks_high clkb_high pd_high rst_high ibias_high high_trim4 high_trim3 high_trim2 high_trim1 high_trim0
+ high_trkd0 high_trkd1 high_phase high_clksg high_clkbg high_vbp vdd 0 core

* Channel clock loads of both cores
XLLOW0 low_trkd0 insource vdd 0 channel_clock_load
XLLOW1 low_trkd1 insource vdd 0 channel_clock_load
XLHIGH0 high_trkd0 insource vdd 0 channel_clock_load
XLHIGH1 high_trkd1 insource vdd 0 channel_clock_load

* Bit clock, controller clock and PHASE loads
XKLOW0 low_load0 low_clkbg vdd vdd 0 sg13g2_nand2_2
XKLOW1 low_load1 low_clkbg vdd vdd 0 sg13g2_nand2_2
Cclkbglow low_clkbg 0 20f $ estimated wire load to both channels
XKLOW2 low_load2 low_clksg vdd 0 sg13g2_buf_1
XKLOW3 low_load3 low_phase vdd 0 sg13g2_buf_1
XKHIGH0 high_load0 high_clkbg vdd vdd 0 sg13g2_nand2_2
XKHIGH1 high_load1 high_clkbg vdd vdd 0 sg13g2_nand2_2
Cclkbghigh high_clkbg 0 20f $ estimated wire load to both channels
XKHIGH2 high_load2 high_clksg vdd 0 sg13g2_buf_1
XKHIGH3 high_load3 high_phase vdd 0 sg13g2_buf_1

* Preamplifier bias loads of both channels of each core, first and second stages
XTAILLOW0 low_tail0 low_vbp vdd vdd sg13_lv_pmos w=19.2u l=3u ng=6 as=4.37p ad=3.65p ps=26.18u pd=21.02u
XTAILLOW1 low_tail1 low_vbp vdd vdd sg13_lv_pmos w=19.2u l=3u ng=6 as=4.37p ad=3.65p ps=26.18u pd=21.02u
XTAILHIGH0 high_tail0 high_vbp vdd vdd sg13_lv_pmos w=19.2u l=3u ng=6 as=4.37p ad=3.65p ps=26.18u pd=21.02u
XTAILHIGH1 high_tail1 high_vbp vdd vdd sg13_lv_pmos w=19.2u l=3u ng=6 as=4.37p ad=3.65p ps=26.18u pd=21.02u
XSECONDLOW0 low_second0 low_vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XSECONDLOW1 low_second1 low_vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XSECONDHIGH0 high_second0 high_vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XSECONDHIGH1 high_second1 high_vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
RTAILLOW0 low_tail0 0 110k $ holds each drain near the level of a common source
RTAILLOW1 low_tail1 0 110k
RTAILHIGH0 high_tail0 0 110k
RTAILHIGH1 high_tail1 0 110k
RSECONDLOW0 low_second0 0 65k
RSECONDLOW1 low_second1 0 65k
RSECONDHIGH0 high_second0 0 65k
RSECONDHIGH1 high_second1 0 65k
Cvbplow low_vbp 0 20f $ estimated wire load to both channels
Cvbphigh high_vbp 0 20f $ estimated wire load to both channels

* Give floating nodes a DC path of 1 Gohm, without which the operating point can fail under mismatch
.option rshunt=1e9

* Tighten the truncation error, which otherwise scatters edge times by 0.4 ps at slow_cold
.option trtol=3

.save v(pd_low) v(clks_low) v(low_trkd0) v(low_trkd1) v(pd_high) v(clks_high) v(high_trkd0) v(high_trkd1)
.tran 5n 760n

.control
run
set wr_singlescale
set wr_vecnames
wrdata wakeup_edges.txt v(pd_low) v(clks_low) v(low_trkd0) v(low_trkd1) v(pd_high) v(clks_high) v(high_trkd0) v(high_trkd1)

* Report the processor time of the run
shell python3 $ROOT/bench/processor_time.py run
.endc
.end
