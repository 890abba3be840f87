WILCA core, skew of the two lines at equal code
.include $ROOT/circuits/core.sp

* Timing: reset is released while CLKS is low, so channel 0 samples at 75 ns + 100 ns k and
* channel 1 50 ns later. The skew is taken at 175 and 225 ns, two frames after reset.

* Supplies and bias
VDD vdd 0 {vdd}
IBIAS 0 ibias 10u

* Clocks, 100 ps edges through 50 ohm
VCLKS clkssource 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
RCLKS clkssource clks 50
VCLKB clkbsource 0 0
RCLKB clkbsource clkb 50
VRST rstsource 0 pwl(0 0 60n 0 60.1n {vdd})
RRST rstsource rst_n 50
VPD pd 0 0

* Trim code 16 on channel 1, the code that channel 0 holds
XB4 trim4 vdd vdd 0 sg13g2_buf_1
XB3 trim3 0 vdd 0 sg13g2_buf_1
XB2 trim2 0 vdd 0 sg13g2_buf_1
XB1 trim1 0 vdd 0 sg13g2_buf_1
XB0 trim0 0 vdd 0 sg13g2_buf_1

Xcore clks clkb pd rst_n ibias trim4 trim3 trim2 trim1 trim0
+ trkd0 trkd1 phase clksg clkbg vbp vdd 0 core

* Equal loads on both lines: the sequencer inverter and a lumped switch load
XL0 sequencer0 trkd0 vdd 0 sg13g2_inv_2
XL1 sequencer1 trkd1 vdd 0 sg13g2_inv_2
CL0 trkd0 0 50f
CL1 trkd1 0 50f
XK0 phase_load phase vdd 0 sg13g2_buf_1
XTAIL tail vbp vdd vdd sg13_lv_pmos w=19.2u l=3u ng=6 as=4.37p ad=3.65p ps=26.18u pd=21.02u
XSECOND second vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
RTAIL tail 0 110k
RSECOND second 0 65k

* Give floating nodes a DC path of 1 Gohm, and place the edges to a fraction of a picosecond
.option rshunt=1e9
.option trtol=3

.tran 5n 240n

.control
run
meas tran clock0 when v(clks)=0.5*v(vdd) rise=4 > /dev/null
meas tran clock1 when v(clks)=0.5*v(vdd) rise=5 > /dev/null
meas tran edge0 when v(trkd0)=0.5*v(vdd) td=170n fall=1 > /dev/null
meas tran edge1 when v(trkd1)=0.5*v(vdd) td=220n fall=1 > /dev/null
let delay0_ps = (edge0 - clock0) * 1e12
let delay1_ps = (edge1 - clock1) * 1e12
let skew_ps = delay1_ps - delay0_ps
echo "delay0_ps = $&delay0_ps"
echo "delay1_ps = $&delay1_ps"
echo "skew_ps = $&skew_ps"

* Report the processor time of the run
shell python3 $ROOT/bench/processor_time.py run
.endc
.end
