WILCA whole converter, skew sign decision
* bench/sign.py prepends the corner's header, the cells and the parameters tone_start and the
* trim bits trim4 to trim0. In test mode the controller's first step starts at edge 2 and its
* decision reaches DIR at edge 22.
.param pd_level=0 test_en_level={vdd} test_convert_level=0
.include $ROOT/bench/converter.inc
.include $ROOT/bench/node_shunt.inc

* Calibration tone, 110 MHz, 0.89 V peak differential, 30 degrees after its rising zero crossing
* at channel 0's sampling instants, inverted while INVERT is high
* The inversion follows INVERT smoothly across the middle of its swing, because a step in a
* controlled source stalls the Newton iteration.
.param tone=110e6 amplitude=0.445 theta=0.5235988
BTONEP tonep 0 V=0.5+{amplitude}*sin(2*pi*{tone}*(time-{tone_start})+{theta})*tanh(({vdd/2}-v(invert))*20)
RINP tonep vinp 25
BTONEN tonen 0 V=0.5-{amplitude}*sin(2*pi*{tone}*(time-{tone_start})+{theta})*tanh(({vdd/2}-v(invert))*20)
RINN tonen vinn 25

* Channel 1 two codes early or two codes late
VTRIM4 test_trim4 0 {vdd*trim4}
VTRIM3 test_trim3 0 {vdd*trim3}
VTRIM2 test_trim2 0 {vdd*trim2}
VTRIM1 test_trim1 0 {vdd*trim1}
VTRIM0 test_trim0 0 {vdd*trim0}

.save v(vdd) v(invert) v(dir) v(trim1_4) v(trim1_3) v(trim1_2) v(trim1_1) v(trim1_0)
.save v(code0_9) v(code0_8) v(code0_7) v(code0_6) v(code0_5) v(code0_4) v(code0_3) v(code0_2) v(code0_1) v(code0_0)
.save v(code1_9) v(code1_8) v(code1_7) v(code1_6) v(code1_5) v(code1_4) v(code1_3) v(code1_2) v(code1_1) v(code1_0)
.tran 1n 1.15u 0 {max_step} uic

.control
run

* Form the codes from the bit levels, after the run, so that no probe enters the analysis
let half = 0.5 * v(vdd)
let code0 = 512*(v(code0_9) gt half) + 256*(v(code0_8) gt half) + 128*(v(code0_7) gt half)
let code0 = code0 + 64*(v(code0_6) gt half) + 32*(v(code0_5) gt half) + 16*(v(code0_4) gt half)
let code0 = code0 + 8*(v(code0_3) gt half) + 4*(v(code0_2) gt half) + 2*(v(code0_1) gt half)
let code0 = code0 + 1*(v(code0_0) gt half)
let code1 = 512*(v(code1_9) gt half) + 256*(v(code1_8) gt half) + 128*(v(code1_7) gt half)
let code1 = code1 + 64*(v(code1_6) gt half) + 32*(v(code1_5) gt half) + 16*(v(code1_4) gt half)
let code1 = code1 + 8*(v(code1_3) gt half) + 4*(v(code1_2) gt half) + 2*(v(code1_1) gt half)
let code1 = code1 + 1*(v(code1_0) gt half)

* sample every code two edges after its sampling edge, with the pin levels at that edge
* A failed measure leaves its sentinel of -1, which bench/sign.py rejects.
echo "edge code invert dir trim4 trim3 trim2 trim1 trim0" > sign_samples.txt
let k = 0
while k < 21
  let tread = 25.05e-9 + 50e-9 * (k + 2) + 20e-9
  let tedge = 25.05e-9 + 50e-9 * k + 10e-9
  let c0 = -1
  let c1 = -1
  let inv = -1
  let late = -1
  meas tran c0 find code0 at=$&tread > /dev/null
  meas tran c1 find code1 at=$&tread > /dev/null
  meas tran inv find v(invert) at=$&tedge > /dev/null
  meas tran late find v(dir) at=$&tread > /dev/null
  if (k % 2) = 0
    let code = c0
  else
    let code = c1
  end
  set line = "$&k $&code $&inv $&late"
  foreach name trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
    let level = -1
    meas tran level find v($name) at=$&tedge > /dev/null
    set line = "$line $&level"
  end
  echo "$line" >> sign_samples.txt
  let k = k + 1
end
.endc
.end
