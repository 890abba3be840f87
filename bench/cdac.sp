Capacitive DAC testbench

* Supplies and reference
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref_source 0 1.0
RREF vref_source vref 10

* Track clock through a kit buffer
* The switch starts on so that the top plate has a DC level, and the first short window only charges the boost capacitor.
VTRK trk_source 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd} 40n {vdd} 40.1n 0)
RTRK trk_source trk_in 50
XTRK trkd trk_in vdd vss sg13g2_buf_4

* Input at full scale until the sample is taken
* The input then moves to mid-scale, so that leakage through the open switch does not creep into the steps at 70 C.
VIN vin_source 0 PWL(0 1.0 42n 1.0 43n 0.5)
RIN vin_source vin 25

* Bit and dither inputs through kit buffers
VB8 b8_source 0 PWL(0 0 50n 0 50.1n {vdd})
VB0 b0_source 0 PWL(0 0 60n 0 60.1n {vdd})
VQ q_source 0 PWL(0 0 70n 0 70.1n {vdd})
VH h_source 0 PWL(0 0 80n 0 80.1n {vdd})
VBM bm_source 0 PWL(0 0 90n 0 90.1n {vdd})
RB8 b8_source b8_in 50
RB0 b0_source b0_in 50
RQ q_source q_in 50
RH h_source h_in 50
RBM bm_source bm_in 50
XD8 d8 b8_in vdd vss sg13g2_buf_1
XD0 d0 b0_in vdd vss sg13g2_buf_1
XDQ dd0 q_in vdd vss sg13g2_buf_1
XDH dd1 h_in vdd vss sg13g2_buf_1
XD7 d7 bm_in vdd vss sg13g2_buf_1
XD6 d6 bm_in vdd vss sg13g2_buf_1
XD5 d5 bm_in vdd vss sg13g2_buf_1
XD4 d4 bm_in vdd vss sg13g2_buf_1
XD3 d3 bm_in vdd vss sg13g2_buf_1
XD2 d2 bm_in vdd vss sg13g2_buf_1
XD1 d1 bm_in vdd vss sg13g2_buf_1

* DAC side with its sampling switch and comparator input, with the preamplifier biased
XSW vin top trkd vdd vss bootstrap
XDAC top d8 d7 d6 d5 d4 d3 d2 d1 d0 dd1 dd0 trkd vref vss cdac
VCM cm_source 0 0.5
RCM cm_source cm 1k
IBIAS 0 ibias 10u
XBIAS ibias vss vbn vbp vdd vss bias
XCMP top cm vss trkd vbp out_p out_n vdd vss comparator

* Give the floating top plate a DC path of 1 Tohm, without which the operating point can fail
.option rshunt=1e12

.control
save v(top) v(vref) v(d8) v(vdd)
tran 10p 100n

* Top-plate levels just before and 5 ns after each switching event
unlet b_msb a_msb b_lsb a_lsb b_quarter a_quarter b_half a_half b_rest a_rest ref_end
meas tran b_msb find v(top) at=49.9n > /dev/null
meas tran a_msb find v(top) at=55n > /dev/null
meas tran b_lsb find v(top) at=59.9n > /dev/null
meas tran a_lsb find v(top) at=65n > /dev/null
meas tran b_quarter find v(top) at=69.9n > /dev/null
meas tran a_quarter find v(top) at=75n > /dev/null
meas tran b_half find v(top) at=79.9n > /dev/null
meas tran a_half find v(top) at=85n > /dev/null
meas tran b_rest find v(top) at=89.9n > /dev/null
meas tran a_rest find v(top) at=95n > /dev/null
meas tran ref_end find v(vref) at=95n > /dev/null

* Steps
let step_msb = b_msb - a_msb
let lsb = b_lsb - a_lsb
let step_rest = b_rest - a_rest
let dither_quarter = (a_quarter - b_quarter) / lsb
let dither_half = (a_half - b_half) / lsb

* Parasitic from the full array step, with the dither caps counted as array
let units = 511 * ref_end / (step_msb + lsb + step_rest)
let cp = (units - 513.75) / 513.75

* Settling of the 256-unit bit to a quarter LSB
unlet t_switch t_settle
meas tran t_switch when v(d8)=0.5*v(vdd) rise=1 > /dev/null
let excess = (abs(v(top) - a_msb) - 0.25 * lsb) * (time lt 55n) - (time ge 55n)
meas tran t_settle when excess=0 cross=last > /dev/null

* Figures
let cp_percent = 100 * cp
let lsb_mv = 1000 * lsb
let msb_weight_error_lsb = step_msb / lsb - 256
let dither_quarter_lsb = dither_quarter
let dither_half_lsb = dither_half
let settle_ns = (t_settle - t_switch) * 1e9
echo "cp_percent = $&cp_percent"
echo "lsb_mv = $&lsb_mv"
echo "msb_weight_error_lsb = $&msb_weight_error_lsb"
echo "dither_quarter_lsb = $&dither_quarter_lsb"
echo "dither_half_lsb = $&dither_half_lsb"
echo "settle_ns = $&settle_ns"

* Report the processor time of the run
shell python3 $ROOT/bench/processor_time.py run
.endc

.end
