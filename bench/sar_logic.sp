WILCA sar_logic testbench
.include $ROOT/bench/controller_cosim.sp

* Keep trtol at its default, since ngspice otherwise cuts it to 1 for the XSPICE bridges and takes
* several times more steps. The bridges' events are breakpoints, so their timing does not depend on it.
.option klu xtrtol=7

* Supplies
VSAR vsar 0 {vdd}
VBENCH vbench 0 {vdd}
VCTRL vctrl 0 {vdd}
VREFS vrefsource 0 {vref}
RREF vrefsource vref 10
VTOPS topsource 0 0.5
RTOPP topsource topp 25
RTOPN topsource topn 25

* Clocks with 100 ps edges through 50 ohm
* Channel 0 samples at 25 ns + 100 ns n. TRKD falls 0.3 ns after its CLKS edge and rises 75 ns later.
VTRKD trkdsource trkdstart pulse({vdd} 0 25.25n 100p 100p 74.9n 100n)

* First track edge
* Hold TRKD low until reset is released at 10 ns, so the first frame starts with a track edge as it
* does after power-up, and its dither capture is checked like the others.
VTRKDSTART trkdstart 0 pwl(0 {-vdd} 12n {-vdd} 12.1n 0)
RTRKD trkdsource trkd 50
VCLKB clkbsource 0 pulse(0 {vdd} 3.075n 100p 100p 3.025n 6.25n)
RCLKB clkbsource clkb 50
VCLKS clkssource 0 pulse(0 {vdd} 24.95n 100p 100p 24.9n 50n)
RCLKS clkssource clks 50
VPHASE phasesource 0 pulse({vdd} 0 49.95n 100p 100p 49.9n 100n)
RPHASE phasesource phase 50
* Icarus sees the inputs only once one of them changes, so RST_N falls after time zero.
VRST rstsource 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})
RRST rstsource rst_n 50

* Comparator stand-in
* The level carries one decision a CLKB period and changes while CLKB is low. Each frame gives its code
* from bit 9 down, then 1 and 0 for the 11th and 12th clock edges, and 1 while the channel tracks.
* The SAR logic stops the comparator after the 10th comparison, so neither of the last two is decided.
VLEVEL levelsource 0 pwl(0 0
* frame 0, code 682
+ 26.5n 0 26.6n {vdd} 32.75n {vdd} 32.85n 0 39n 0 39.1n {vdd} 45.25n {vdd} 45.35n 0
+ 51.5n 0 51.6n {vdd} 57.75n {vdd} 57.85n 0 64n 0 64.1n {vdd} 70.25n {vdd} 70.35n 0
+ 76.5n 0 76.6n {vdd} 82.75n {vdd} 82.85n 0 89n 0 89.1n {vdd} 95.25n {vdd} 95.35n 0
+ 101.5n 0 101.6n {vdd}
* frame 1, code 341
+ 126.5n {vdd} 126.6n 0 132.75n 0 132.85n {vdd} 139n {vdd} 139.1n 0 145.25n 0 145.35n {vdd}
+ 151.5n {vdd} 151.6n 0 157.75n 0 157.85n {vdd} 164n {vdd} 164.1n 0 170.25n 0 170.35n {vdd}
+ 176.5n {vdd} 176.6n 0 182.75n 0 182.85n {vdd} 195.25n {vdd} 195.35n 0 201.5n 0 201.6n {vdd}
* frame 2, code 1023
+ 295.25n {vdd} 295.35n 0 301.5n 0 301.6n {vdd})
XLEVEL level levelsource vbench 0 sg13g2_buf_1
XLEVELB level_b level vbench 0 sg13g2_inv_1
XDECIDE decide cmpclk_copy vbench 0 sg13g2_dlygate4sd1_1 $ regeneration time of the comparator
XDECIDEP decide_p decide level vbench 0 sg13g2_and2_1
XDECIDEN decide_n decide level_b vbench 0 sg13g2_and2_1
XOUTP outp decide_p vbench 0 sg13g2_buf_2 $ about the comparator's output inverter
XOUTN outn decide_n vbench 0 sg13g2_buf_2
XCLKLOAD cmpclk_copy cmpclk vbench 0 sg13g2_buf_1 $ as the comparator's clock input, one small inverter

* Device under test
Xdut outp outn clkb trkd dither1 dither0 cmpclk
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dd1 dd0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vsar 0 sar_logic

* DAC sides as loads, top plates held at mid-scale
Xdacp topp dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dd1 dd0 trkd vref 0 cdac
Xdacn topn dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 0 0 trkd vref 0 cdac

* Code wires to the controller
C9 code9 0 20f $ estimated wire load to the controller
C8 code8 0 20f $ estimated wire load to the controller
C7 code7 0 20f $ estimated wire load to the controller
C6 code6 0 20f $ estimated wire load to the controller
C5 code5 0 20f $ estimated wire load to the controller
C4 code4 0 20f $ estimated wire load to the controller
C3 code3 0 20f $ estimated wire load to the controller
C2 code2 0 20f $ estimated wire load to the controller
C1 code1 0 20f $ estimated wire load to the controller
C0 code0 0 20f $ estimated wire load to the controller

* Controller in calibration, reading this channel as channel 0
Xcontroller clks rst_n phase
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ invert cal_done cal_err dir trim4 trim3 trim2 trim1 trim0 dither1 dither0
+ vctrl 0 controller

.save v(trkd) v(clkb) v(cmpclk) v(outp) v(outn)
+ v(dp8) v(dp7) v(dp6) v(dp5) v(dp4) v(dp3) v(dp2) v(dp1) v(dp0)
+ v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
+ v(dd1) v(dd0) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ i(VSAR)
.tran 0.5n 330n

.control
run
compose codes values 682 341 1023
let half = @VSAR[dc] / 2
let errors = 0
let worst_switch = 0
let worst_decision = 0
let worst_cmpclk = 0
let late_dither = 0
let early_dither = 1
let n = 0
while n lt 3
  let t0 = 25e-9 + 100e-9 * n
  let code = codes[n]

  * Follow the switching, decision by decision
  let k = 1
  while k lt 13
    let tclk = t0 + 3.125e-9 + 6.25e-9 * (k - 1)
    let tprobe = tclk - 0.3e-9
    let bit = -1
    if k lt 11
      let bit = floor(code / 2 ^ (10 - k)) % 2
    end

    * Check the comparator clock during the 10 comparisons and its stop after them
    let tc = -1
    meas tran tc when v(cmpclk)=$&half rise=1 td=$&tclk >/dev/null
    if k lt 11
      if tc lt tclk or tc gt tclk + 1e-9
        echo "frame $&n comparison $&k without CMPCLK"
        let errors = errors + 1
      else
        let worst_cmpclk = max(worst_cmpclk, tc - tclk)
      end
    else
      if tc ge tclk and tc lt tclk + 3e-9
        echo "frame $&n CMPCLK still running after the 10th comparison"
        let errors = errors + 1
      end
    end

    * Check the caps decided so far and none after
    let j = 8
    while j ge 0
      let decided = (9 - j) lt k
      let expect_p = 0
      let expect_n = 0
      if decided
        let expect_p = floor(code / 2 ^ (j + 1)) % 2
        let expect_n = 1 - expect_p
      end
      let vp = -1
      let vn = -1
      meas tran vp find v(dp$&j) at=$&tprobe >/dev/null
      meas tran vn find v(dn$&j) at=$&tprobe >/dev/null
      if (vp gt half) ne expect_p or (vn gt half) ne expect_n or vp lt -0.1 or vn lt -0.1
        echo "frame $&n before comparison $&k dp$&j or dn$&j wrong"
        let errors = errors + 1
      end
      let j = j - 1
    end

    * Time the switch of this decision
    if k lt 10
      let j = 9 - k
      let tout = -1
      let tswitch = -1
      if bit
        meas tran tout when v(outp)=$&half rise=1 td=$&tclk >/dev/null
        meas tran tswitch when v(dp$&j)=$&half rise=1 td=$&tclk >/dev/null
      else
        meas tran tout when v(outn)=$&half rise=1 td=$&tclk >/dev/null
        meas tran tswitch when v(dn$&j)=$&half rise=1 td=$&tclk >/dev/null
      end
      if tout lt 0 or tswitch lt tout
        echo "frame $&n decision $&k did not switch"
        let errors = errors + 1
      else
        let worst_switch = max(worst_switch, tswitch - tclk)
        let worst_decision = max(worst_decision, tswitch - tout)
      end
    end
    let k = k + 1
  end

  * Check the comparator is held while tracking
  let tr = t0 + 78.125e-9 + 1.5e-9
  while tr lt t0 + 100e-9
    let vc = -1
    meas tran vc find v(cmpclk) at=$&tr >/dev/null
    if vc gt half or vc lt -0.1
      echo "frame $&n CMPCLK high while tracking"
      let errors = errors + 1
    end
    let tr = tr + 6.25e-9
  end

  * Check every cap returns to VREF while tracking
  let ttrack = t0 + 99e-9
  foreach name dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dd1 dd0
    let vx = -1
    meas tran vx find v($name) at=$&ttrack >/dev/null
    if vx gt half or vx lt -0.1
      echo "frame $&n $name high while tracking"
      let errors = errors + 1
    end
  end

  * Check the code before and after its load
  let tload = t0 + 90e-9
  let tearly = t0 + 60e-9
  let previous = -1
  if n gt 0
    let previous = codes[n - 1]
  end
  let b = 0
  while b lt 10
    let vb = -1
    meas tran vb find v(code$&b) at=$&tload >/dev/null
    if (vb gt half) ne (floor(code / 2 ^ b) % 2) or vb lt -0.1
      echo "frame $&n code bit $&b wrong"
      let errors = errors + 1
    end
    if n gt 0
      let vb = -1
      meas tran vb find v(code$&b) at=$&tearly >/dev/null
      if (vb gt half) ne (floor(previous / 2 ^ b) % 2) or vb lt -0.1
        echo "frame $&n code bit $&b loaded early"
        let errors = errors + 1
      end
    end
    let b = b + 1
  end

  * Check the dither captured at the last track start, in the first frame after power-up too
  let expect = n % 4
  let tdd = t0 + 20e-9
  let v1 = -1
  let v0 = -1
  meas tran v1 find v(dd1) at=$&tdd >/dev/null
  meas tran v0 find v(dd0) at=$&tdd >/dev/null
  if (v1 gt half) ne floor(expect / 2) or (v0 gt half) ne (expect % 2) or v1 lt -0.1 or v0 lt -0.1
    echo "frame $&n dither wrong"
    let errors = errors + 1
  end
  let tfall = -1
  meas tran tfall when v(trkd)=$&half fall=1 td=$&t0 >/dev/null
  if expect gt 1
    let tdd = -1
    meas tran tdd when v(dd1)=$&half rise=1 td=$&t0 >/dev/null
    let late_dither = max(late_dither, tdd - tfall)
    let early_dither = min(early_dither, tdd - tfall)
  end
  if expect % 2
    let tdd = -1
    meas tran tdd when v(dd0)=$&half rise=1 td=$&t0 >/dev/null
    let late_dither = max(late_dither, tdd - tfall)
    let early_dither = min(early_dither, tdd - tfall)
  end

  * Check the controller read this code two edges later
  if n lt 2
    let tword = t0 + 120e-9
    let word = 0
    let b = 0
    while b lt 12
      let vb = -1
      meas tran vb find v(dout$&b) at=$&tword >/dev/null
      if vb lt -0.1
        let word = -100000
      end
      if vb gt half
        let word = word + 2 ^ b
      end
      let b = b + 1
    end
    if word ne 4 * code
      echo "frame $&n controller word $&word"
      let errors = errors + 1
    end
  end
  let n = n + 1
end

* Dither must move after the switch opens and well before the first comparison
if early_dither lt 0.2e-9 or late_dither gt 2e-9
  echo "dither edge outside its window"
  let errors = errors + 1
end

* Supply power over two whole frames
let isar = 1
meas tran isar avg i(VSAR) from=125n to=325n >/dev/null
if isar gt 0
  echo "sar_logic power measure failed"
else
  let power = -1e6 * isar * @VSAR[dc]
  echo "power_uw = $&power"
end

let switch_ns = worst_switch * 1e9
let decision_ns = worst_decision * 1e9
let cmpclk_ns = worst_cmpclk * 1e9
let dither_ns = late_dither * 1e9
let settle_ns = 6.25 - switch_ns
echo "errors = $&errors"
echo "cmpclk_delay_ns = $&cmpclk_ns"
echo "decision_delay_ns = $&decision_ns"
echo "switch_delay_ns = $&switch_ns"
echo "settle_ns = $&settle_ns"
echo "dither_delay_ns = $&dither_ns"

* Report the processor time of the run
shell python3 $ROOT/bench/processor_time.py run
.endc
.end
