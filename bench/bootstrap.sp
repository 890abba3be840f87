Bootstrapped switch testbench

* Supplies and reference
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref_source 0 1.0
RREF vref_source vref 10

* Track clock through a kit buffer
VTRK trk_source 0 PULSE(0 {vdd} 5n 0.1n 0.1n 24.9n 100n)
RTRK trk_source trk_in 50
XBUF trkd trk_in vdd vss sg13g2_buf_4

* Input levels 0 to 1.0 V, then a full-scale step each way
VIN vin_source 0 PWL(0 0 60n 0.0 60.1n 0.1 160n 0.1 160.1n 0.2 260n 0.2 260.1n 0.3 360n 0.3 360.1n 0.4
+ 460n 0.4 460.1n 0.5 560n 0.5 560.1n 0.6 660n 0.6 660.1n 0.7 760n 0.7 760.1n 0.8 860n 0.8 860.1n 0.9
+ 960n 0.9 960.1n 1.0 1060n 1.0 1060.1n 0.0 1160n 0.0 1160.1n 1.0)
RIN vin_source vin 25

* Switch loaded by one DAC side
XDUT vin vout trkd vdd vss bootstrap
XDAC vout vss vss vss vss vss vss vss vss vss vss vss trkd vref vss cdac

* Rest of the channel's TRKD load: the other side's switch and DAC, the sequencer input and the wire
XSW2 vin vout2 trkd vdd vss bootstrap
XC2 vout2 vss cap_cmim w=27u l=27u $ the other DAC side, 1.1 pF
XSEQ sequencer trkd vdd vss sg13g2_inv_2
CSEQ sequencer vss 2f $ estimated wire load of the sequencer net
CTRK trkd vss 20f $ estimated wire load of the TRKD net

* Test current drawn from the DAC top plate in the middle of the first eleven track windows
ITEST vout 0 PWL(0 0 12n 0 12.1n 40u 27n 40u 27.1n 0 112n 0 112.1n 40u 127n 40u 127.1n 0 212n 0 212.1n 40u
+ 227n 40u 227.1n 0 312n 0 312.1n 40u 327n 40u 327.1n 0 412n 0 412.1n 40u 427n 40u 427.1n 0 512n 0 512.1n 40u
+ 527n 40u 527.1n 0 612n 0 612.1n 40u 627n 40u 627.1n 0 712n 0 712.1n 40u 727n 40u 727.1n 0 812n 0 812.1n 40u
+ 827n 40u 827.1n 0 912n 0 912.1n 40u 927n 40u 927.1n 0 1012n 0 1012.1n 40u 1027n 40u 1027.1n 0)

* Give the floating top plate a DC path of 1 Tohm, without which the operating point can fail
.option rshunt=1e12

.control
save v(vdd) v(vin_source) v(vin) v(vout) v(trkd) v(xdut.gate) v(xdut.top) v(xdut.bottom) v(xdut.control)
+ v(xdut.discharge) v(xdut.hold) v(xdut.track) v(xdut.late1) v(xdut.late2) v(xdut.holdl)
tran 20p 1240n

* On-resistance at eleven input levels
let ron_max = 0
let frame = 0
while frame < 11
  let t_read = frame * 100n + 26n
  unlet v_pin v_top
  meas tran v_pin find v(vin) at=$&t_read > /dev/null
  meas tran v_top find v(vout) at=$&t_read > /dev/null
  let ron = (v_pin - v_top) / 40u
  echo ron at frame $&frame is $&ron ohm
  if ron > ron_max
    let ron_max = ron
  end
  let frame = frame + 1
end

* Track error after full-scale steps
let track_error = 0
let frame = 11
while frame < 13
  let t_read = frame * 100n + 29.9n
  unlet v_source v_top
  meas tran v_source find v(vin_source) at=$&t_read > /dev/null
  meas tran v_top find v(vout) at=$&t_read > /dev/null
  let error = abs(v_top - v_source)
  if error > track_error
    let track_error = error
  end
  let frame = frame + 1
end

* Gate stress of each device while it conducts
let stress = 0

* Clock inverters
let vgs = v(trkd)
let vgd = v(trkd) - v(xdut.hold)
let on = (vgs gt 0.2) or (vgd gt 0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2
let vgs = v(trkd) - v(vdd)
let vgd = v(trkd) - v(xdut.hold)
let on = (vgs lt -0.2) or (vgd lt -0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2
let vgs = v(xdut.hold)
let vgd = v(xdut.hold) - v(xdut.track)
let on = (vgs gt 0.2) or (vgd gt 0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2
let vgs = v(xdut.hold) - v(vdd)
let vgd = v(xdut.hold) - v(xdut.track)
let on = (vgs lt -0.2) or (vgd lt -0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2
let vgs = v(xdut.track)
let vgd = v(xdut.track) - v(xdut.late1)
let on = (vgs gt 0.2) or (vgd gt 0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2
let vgs = v(xdut.track) - v(vdd)
let vgd = v(xdut.track) - v(xdut.late1)
let on = (vgs lt -0.2) or (vgd lt -0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2
let vgs = v(xdut.late1)
let vgd = v(xdut.late1) - v(xdut.late2)
let on = (vgs gt 0.2) or (vgd gt 0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2
let vgs = v(xdut.late1) - v(vdd)
let vgd = v(xdut.late1) - v(xdut.late2)
let on = (vgs lt -0.2) or (vgd lt -0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2
let vgs = v(xdut.late2)
let vgd = v(xdut.late2) - v(xdut.holdl)
let on = (vgs gt 0.2) or (vgd gt 0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2
let vgs = v(xdut.late2) - v(vdd)
let vgd = v(xdut.late2) - v(xdut.holdl)
let on = (vgs lt -0.2) or (vgd lt -0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2

* Sampling switch
let vgs = v(xdut.gate) - v(vin)
let vgd = v(xdut.gate) - v(vout)
let on = (vgs gt 0.2) or (vgd gt 0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2

* Boost capacitor devices
let vgs = v(xdut.gate) - v(vdd)
let vgd = v(xdut.gate) - v(xdut.top)
let on = (vgs lt -0.2) or (vgd lt -0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2
let vgs = v(xdut.holdl)
let vgd = v(xdut.holdl) - v(xdut.bottom)
let on = (vgs gt 0.2) or (vgd gt 0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2
let vgs = v(xdut.gate) - v(vin)
let vgd = v(xdut.gate) - v(xdut.bottom)
let on = (vgs gt 0.2) or (vgd gt 0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2

* Top-plate switch and its control
let vgs = v(xdut.control) - v(xdut.top)
let vgd = v(xdut.control) - v(xdut.gate)
let on = (vgs lt -0.2) or (vgd lt -0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2
let vgs = v(xdut.gate) - v(xdut.bottom)
let vgd = v(xdut.gate) - v(xdut.control)
let on = (vgs gt 0.2) or (vgd gt 0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2
let vgs = v(trkd) - v(xdut.bottom)
let vgd = v(trkd) - v(xdut.control)
let on = (vgs gt 0.2) or (vgd gt 0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2
let vgs = v(trkd) - v(vdd)
let vgd = v(trkd) - v(xdut.control)
let on = (vgs lt -0.2) or (vgd lt -0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2

* Gate discharge
let vgs = v(vdd) - v(xdut.discharge)
let vgd = v(vdd) - v(xdut.gate)
let on = (vgs gt 0.2) or (vgd gt 0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2
let vgs = v(xdut.hold)
let vgd = v(xdut.hold) - v(xdut.discharge)
let on = (vgs gt 0.2) or (vgd gt 0.2)
let s = vecmax(on * (abs(vgs) + abs(vgd) + abs(abs(vgs) - abs(vgd))) / 2)
let stress = (stress + s + abs(stress - s)) / 2
* Figures
let supply = v(vdd)[0]
let ron_max_ohm = ron_max
let stress_max_v = stress
let stress_margin_mv = 1050 * supply - 1000 * stress
let track_error_mv = 1000 * track_error
echo "ron_max_ohm = $&ron_max_ohm"
echo "stress_max_v = $&stress_max_v"
echo "stress_margin_mv = $&stress_margin_mv"
echo "track_error_mv = $&track_error_mv"

* Report the processor time of the run
shell python3 $ROOT/bench/processor_time.py run
.endc

.end
