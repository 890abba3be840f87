WILCA whole converter, one segment of the sine record
* bench/sine.py prepends the corner's header, the cells and the parameter tone_phase, which
* places the segment's sixteen samples, taken at edges 1 to 16, in the record. Edge 0 is left out
* because channel 0 has had no hold phase to charge its boost capacitor before it.
.param pd_level=0 test_en_level=0 test_convert_level={vdd}
.include $ROOT/bench/converter.inc
.include $ROOT/bench/node_shunt.inc

* Record: 32 interleaved samples, 15 input cycles
.param fin={15/32*20e6} amplitude=0.4456

* differential input, -1 dBFS, through 25 ohm per side
VINP inpsource 0 sin(0.5 {amplitude} {fin} 0 0 {tone_phase})
RINP inpsource vinp 25
VINN innsource 0 sin(0.5 {-amplitude} {fin} 0 0 {tone_phase})
RINN innsource vinn 25

* plain conversion at trim 16
VTRIM4 test_trim4 0 {vdd}
VTRIM3 test_trim3 0 0
VTRIM2 test_trim2 0 0
VTRIM1 test_trim1 0 0
VTRIM0 test_trim0 0 0

.save v(ibias) v(vdd) v(vrefsource) i(VDD) i(VREFS)
.save v(code0_9) v(code0_8) v(code0_7) v(code0_6) v(code0_5) v(code0_4) v(code0_3) v(code0_2) v(code0_1) v(code0_0)
.save v(code1_9) v(code1_8) v(code1_7) v(code1_6) v(code1_5) v(code1_4) v(code1_3) v(code1_2) v(code1_1) v(code1_0)
.save v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.tran 1n 970n 0 {max_step} uic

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
let dout = 2048*(v(dout11) gt half) + 1024*(v(dout10) gt half) + 512*(v(dout9) gt half)
let dout = dout + 256*(v(dout8) gt half) + 128*(v(dout7) gt half) + 64*(v(dout6) gt half)
let dout = dout + 32*(v(dout5) gt half) + 16*(v(dout4) gt half) + 8*(v(dout3) gt half)
let dout = dout + 4*(v(dout2) gt half) + 2*(v(dout1) gt half) + 1*(v(dout0) gt half)

* sample the codes two edges after each sampling edge
* A failed measure leaves its sentinel of -1, which bench/sine.py rejects.
echo "sample code word" > segment_samples.txt
let k = 0
while k < 16
  let edge = k + 1
  let tread = 25.05e-9 + 50e-9 * edge + 90e-9
  let tdout = 25.05e-9 + 50e-9 * (edge + 2) + 40e-9
  let c0 = -1
  let c1 = -1
  let word = -1
  meas tran c0 find code0 at=$&tread > /dev/null
  meas tran c1 find code1 at=$&tread > /dev/null
  meas tran word find dout at=$&tdout > /dev/null
  if (edge % 2) = 0
    let code = c0
  else
    let code = c1
  end
  echo "$&k $&code $&word" >> segment_samples.txt
  let k = k + 1
end

* power over four whole frames from edge 2
* Sentinels the wrong side of zero mark a failed measure, which bench/sine.py rejects.
let t1 = 25.05e-9 + 100e-9
let t2 = t1 + 400e-9
let ivdd = 1
let ivref = 1
let vbias = -1
let vsupply = -1
let vreference = -1
meas tran ivdd avg i(VDD) from=$&t1 to=$&t2 > /dev/null
meas tran ivref avg i(VREFS) from=$&t1 to=$&t2 > /dev/null
meas tran vbias avg v(ibias) from=$&t1 to=$&t2 > /dev/null
meas tran vsupply find v(vdd) at=$&t1 > /dev/null
meas tran vreference find v(vrefsource) at=$&t1 > /dev/null
echo "supply_current $&ivdd" > segment_power.txt
echo "reference_current $&ivref" >> segment_power.txt
echo "bias_voltage $&vbias" >> segment_power.txt
echo "supply_voltage $&vsupply" >> segment_power.txt
echo "reference_voltage $&vreference" >> segment_power.txt
.endc
.end
