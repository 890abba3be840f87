Comparator testbench

* Timing: the bit clock's source rises at 2 ns + k 6.25 ns. The bench runs 17 segments of 18
* cycles. Each samples both inputs at one common mode through the sampling switches onto 1.1 pF
* top plates in cycles 0 and 1, decides from cycle 2 on while an ideal bench DAC moves the bottom
* plates, and so holds the charge as a channel does.
*
* The first four segments sample at the common mode of the seventh decision. The first searches the
* offset there as segments 1 to 10 do, and the bench DAC then holds it. The next three, the
* small-input segments, move the bottom plates about that offset 0.7 ns after each clock edge, as
* the SAR logic does. Each group of four decisions takes a large input of one sign, a small one of
* the other, the large one of the second sign and the small one of the first. The large input is
* the step that the sixth decision switches, eight units or about 7.6 mV, and the small inputs rise
* from 0.1 mV to 1.2 mV by 0.1 mV from group to group. These four segments run twice, at the bench's
* own tolerances and at those of the whole-circuit decks.
*
* The other 13 segments start at 452 ns:
*
* | Cycles of a segment | Difference at the top plates | Use |
* |---|---|---|
* | 2 to 13 | binary search from 0 in steps of 16 mV down to 8 uV | offset |
* | 14, 15 | offset plus and minus 0.56 LSB of the bottom plates, about 0.51 LSB | resolve time, and the offset as their midpoint |
* | 16 | one side raised by twice the common mode above that of bit 0, at most 0.48 V | overload |
* | 17 | 0.51 LSB the other way from the offset | recovery within one bit period |
*
* Segment 0 samples at 0 V common mode, segments 1 to 10 at the common modes of bits 9 to 0,
* segment 11 at 0.05 V, and segment 12 samples a full-scale input and decides twelve times with
* the DAC still, for the kick.

* Supplies, with the comparator on its own source for its current
VDD vdd 0 {vdd}
VDDC vdd_cmp 0 {vdd}
VSS vss 0 0

* Bias, with the other channel's tails and the wire on VBP
IBIAS 0 ibias 10u
VPD pd_source 0 0
RPD pd_source pd 50
XBIAS ibias pd vbn vbp vdd vss bias
XOTHER other vbp vdd vdd sg13_lv_pmos w=19.2u l=3u ng=6 as=4.37p ad=3.65p ps=26.18u pd=21.02u
ROTHER other vss 110k $ holds the drain near the level of a common source
XOTHERSECOND other_second vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
ROTHERSECOND other_second vss 65k $ holds the drain near the level of the second stage's common source
CVBP vbp vss 20f $ estimated wire load

* Schedule
.param period=6.25n cycles=18 memory_first=2n
.param pattern_first={memory_first+cycles*period} first={memory_first+4*cycles*period}
.param lsb={2/1024} overdrive={0.56*lsb} step=16m
.func segment() {floor((time-first)/(cycles*period))}
.func cycle() {floor((time-first)/period) - cycles*segment()}
.func even() {segment() - 2*floor(segment()/2) < 0.5}

* Common modes before each decision k of a conversion, k = 1 for bit 9, with Cp at 3 percent
.param unit={0.5/(512*1.03)}
.param cm9=0.5 cm8={0.5-256*unit} cm7={0.5-384*unit} cm6={0.5-448*unit} cm5={0.5-480*unit}
.param cm4={0.5-496*unit} cm3={0.5-504*unit} cm2={0.5-508*unit} cm1={0.5-510*unit} cm0={0.5-511*unit}

* Input common mode and difference, each moved within the first nanosecond of a track window
.param move1={first+1*cycles*period+3.4n} move2={first+2*cycles*period+3.4n} move3={first+3*cycles*period+3.4n}
.param move4={first+4*cycles*period+3.4n} move5={first+5*cycles*period+3.4n} move6={first+6*cycles*period+3.4n}
.param move7={first+7*cycles*period+3.4n} move8={first+8*cycles*period+3.4n} move9={first+9*cycles*period+3.4n}
.param move10={first+10*cycles*period+3.4n} move11={first+11*cycles*period+3.4n} move12={first+12*cycles*period+3.4n}
.param move0={first+3.4n}
VCM cm 0 PWL(0 {cm3}
+ {move0} {cm3} {move0+1n} 0
+ {move1} 0 {move1+1n} {cm9}
+ {move2} {cm9} {move2+1n} {cm8}
+ {move3} {cm8} {move3+1n} {cm7}
+ {move4} {cm7} {move4+1n} {cm6}
+ {move5} {cm6} {move5+1n} {cm5}
+ {move6} {cm5} {move6+1n} {cm4}
+ {move7} {cm4} {move7+1n} {cm3}
+ {move8} {cm3} {move8+1n} {cm2}
+ {move9} {cm2} {move9+1n} {cm1}
+ {move10} {cm1} {move10+1n} {cm0}
+ {move11} {cm0} {move11+1n} 0.05
+ {move12} 0.05 {move12+1n} 0.5)
VDIFF difference 0 PWL(0 0 {move12} 0 {move12+1n} 1.0)
BINP inp_source 0 V = v(cm) + v(difference)/2
BINN inn_source 0 V = v(cm) - v(difference)/2
RINP inp_source inp 25
RINN inn_source inn 25

* Bit clock through kit gates, held low while tracking as the SAR logic holds it
VCLK clk_source 0 PULSE(0 {vdd} {memory_first} 0.1n 0.1n 3.025n {period})
RCLK clk_source clk_in 50
XCLKINV clk_b clk_in vdd vss sg13g2_inv_1
XCLKGATE clk clk_b trkd vdd vss sg13g2_nor2_2

* Track clock through a kit buffer, high from 3.3 ns after the clock edge of cycle 0 to 2.7 ns
* before that of cycle 2
VTRK trk_source 0 PULSE(0 {vdd} {memory_first+3.3n} 0.1n 0.1n {period+0.05n} {cycles*period})
RTRK trk_source trk_in 50
XTRK trkd trk_in vdd vss sg13g2_buf_4

* Sampling switches and top plates
Xswitchp inp topp trkd vdd vss bootstrap
Xswitchn inn topn trkd vdd vss bootstrap
XCP topp bottomp cap_cmim w=27u l=27u $ 1.1 pF, as a DAC side
XCN topn bottomn cap_cmim w=27u l=27u

* Bench DAC and search
* The accumulator takes a halving step against each decision of cycles 2 to 13 in the late
* window, and the small fixed moves of the table above in the early window, which ends about
* when a DAC side has settled after a decision. The overload raises one top plate and lowers it
* again, as monotonic switching only lowers the higher side, so the lower side holds the pair's
* common source where it was. It is a pulse rather than an integral, which would keep an error
* of some 0.2 percent of it.
VLATE late 0 PULSE(0 1 {memory_first+2.1n} 0.1n 0.1n 0.8n {period})
VEARLY early 0 PULSE(0 1 {first+1.2n} 0.1n 0.1n 0.8n {period})
VOVERLOADP overload_p 0 PULSE(0 1 {first+(cycles+15)*period+1.2n} 0.9n 0.9n {period-0.9n} {2*cycles*period})
VOVERLOADN overload_n 0 PULSE(0 1 {first+15*period+1.2n} 0.9n 0.9n {period-0.9n} {2*cycles*period})
.func searching() {segment() < -3.5 ? 1 : segment() < -0.5 ? 0 : segment() < 11.5}
.func overload() {max(0, min(2*(v(cm)-cm0), 0.98-v(cm)))}
CACCUMULATE accumulate 0 1p
BSEARCH 0 accumulate I = {1p/0.9n} * (searching() ? (
+ v(late) * ((cycle() > 1.5 && cycle() < 13.5) ? -step*pow(2, 2-cycle())*(v(outp)-v(outn))/v(vdd) : 0) +
+ v(early) * ((cycle() > 12.5 && cycle() < 13.5) ? overdrive : (cycle() > 13.5 && cycle() < 14.5) ? -2*overdrive :
+ (cycle() > 15.5 && cycle() < 16.5 && even()) ? 2*overdrive : 0)) : 0)

* Inputs of the small-input segments
* Each decision's input is set 0.7 ns after the clock edge before it, and over 0.4 ns, as a DAC side
* settles after the SAR logic has switched it. The first input of a segment comes 4.2 ns after the
* edge of cycle 1, once the sampling switches are open.
.param memory_large={8*unit} memory_step=0.1m memory_segments=3
.func memory_cycle() {floor((time-pattern_first)/period)}
.func memory_segment(count) {floor(count/cycles)}
.func memory_decision(count) {count - cycles*memory_segment(count) - 2}
.func memory_phase(count) {memory_decision(count) - 4*floor(memory_decision(count)/4)}
.func memory_small(count) {(4*memory_segment(count) + floor(memory_decision(count)/4) + 1)*memory_step}
.func memory_input(count) {(count < -0.5 || count > memory_segments*cycles - 0.5 || memory_decision(count) < -0.5) ? 0 :
+ memory_phase(count) < 0.5 ? memory_large : memory_phase(count) < 1.5 ? -memory_small(count) :
+ memory_phase(count) < 2.5 ? -memory_large : memory_small(count)}
.func memory_delay(count) {abs(memory_decision(count) + 1) < 0.5 ? 4.2n : 0.7n}
.func memory_ramp(count) {min(1, max(0, (time - pattern_first - count*period - memory_delay(count))/0.4n))}
BMEMORY memory 0 V = memory_input(memory_cycle()) +
+ (memory_input(memory_cycle() + 1) - memory_input(memory_cycle()))*memory_ramp(memory_cycle())

BBOTTOMP bottomp 0 V = 0.5 + v(accumulate)/2 + v(memory)/2 + overload()*v(overload_p)
BBOTTOMN bottomn 0 V = 0.5 - v(accumulate)/2 - v(memory)/2 + overload()*v(overload_n)

* Device under test, each output loaded by four kit inputs and its wire
XDUT topp topn clk trkd vbp outp outn vdd_cmp vss comparator
XLP1 load_p1 outp vdd vss sg13g2_inv_1
XLP2 load_p2 outp vdd vss sg13g2_inv_1
XLP3 load_p3 outp vdd vss sg13g2_inv_1
XLP4 load_p4 outp vdd vss sg13g2_inv_1
XLN1 load_n1 outn vdd vss sg13g2_inv_1
XLN2 load_n2 outn vdd vss sg13g2_inv_1
XLN3 load_n3 outn vdd vss sg13g2_inv_1
XLN4 load_n4 outn vdd vss sg13g2_inv_1
CWP outp vss 5f $ estimated wire load
CWN outn vss 5f $ estimated wire load

* Give the floating top plates a DC path of 1 Tohm, without which the operating point can fail
.option rshunt=1e12

.control
save v(vdd) v(clk) v(trkd) v(topp) v(topn) v(outp) v(outn) v(cm) i(vddc)
save v(xdut.preamp_p) v(xdut.preamp_n) v(xdut.second_p) v(xdut.second_n) v(xdut.short)
save @n.xdut.xptail.nsg13_lv_pmos[ids] @n.xdut.xptail_second.nsg13_lv_pmos[ids]
save @n.xdut.xpinp.nsg13_lv_pmos[vds] @n.xdut.xpinp.nsg13_lv_pmos[vdss]
save @n.xdut.xpinn.nsg13_lv_pmos[vds] @n.xdut.xpinn.nsg13_lv_pmos[vdss]
save @n.xdut.xpinp_second.nsg13_lv_pmos[vds] @n.xdut.xpinp_second.nsg13_lv_pmos[vdss]
save @n.xdut.xpinn_second.nsg13_lv_pmos[vds] @n.xdut.xpinn_second.nsg13_lv_pmos[vdss]
echo "comparator: simulating 17 segments"
tran 0.1n 1890n
rusage time
echo "comparator: measuring"

let period = 6.25n
let memory_first = 2n
let pattern_first = 114.5n
let first = 452n
let cycles = 18
let lsb = 2/1024
let half = 0.5 * v(vdd)[0]
let top = v(topp) - v(topn)
let preamp = v(xdut.second_p) - v(xdut.second_n)
let preamp_first = v(xdut.preamp_p) - v(xdut.preamp_n)
let tail = abs(@n.xdut.xptail.nsg13_lv_pmos[ids])
let tail_second = abs(@n.xdut.xptail_second.nsg13_lv_pmos[ids])
let margin_p = abs(@n.xdut.xpinp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpinp.nsg13_lv_pmos[vdss])
let margin_n = abs(@n.xdut.xpinn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpinn.nsg13_lv_pmos[vdss])
let second_margin_p = abs(@n.xdut.xpinp_second.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpinp_second.nsg13_lv_pmos[vdss])
let second_margin_n = abs(@n.xdut.xpinn_second.nsg13_lv_pmos[vds]) - abs(@n.xdut.xpinn_second.nsg13_lv_pmos[vdss])
let failures = 0

* Tail currents and pair saturation over two cycles of the searches at 0 V and 0.50 V
* A common-mode step moves VBP through the tail's gate-drain overlap, and the bias settles
* over some 20 ns, so the tails are read at the end of each search.
let segment = 0
while segment < 2
  let t_from = first + (cycles * segment + 12) * period
  let t_to = t_from + 2 * period
  let current = -1
  let current_second = -1
  meas tran current avg tail from=$&t_from to=$&t_to > /dev/null
  meas tran current_second avg tail_second from=$&t_from to=$&t_to > /dev/null
  if current <= 0 or current_second <= 0
    echo "Error: the tail current measure failed in segment $&segment"
    let failures = failures + 1
  end
  if segment = 0
    let tail_0v00 = current
    let tail_second_0v00 = current_second
    let t_read = first + (cycles * segment + 1) * period + 3.3n
    let pair_p = -1
    let pair_n = -1
    let second_pair_p = -1
    let second_pair_n = -1
    meas tran pair_p find margin_p at=$&t_read > /dev/null
    meas tran pair_n find margin_n at=$&t_read > /dev/null
    meas tran second_pair_p find second_margin_p at=$&t_read > /dev/null
    meas tran second_pair_n find second_margin_n at=$&t_read > /dev/null
    if pair_p = -1 or pair_n = -1 or second_pair_p = -1 or second_pair_n = -1
      echo "Error: the pair saturation read failed"
      let failures = failures + 1
    end
    let pair_margin = min(pair_p, pair_n)
    let second_pair_margin = min(second_pair_p, second_pair_n)
  else
    let tail_0v50 = current
    let tail_second_0v50 = current_second
  end
  let segment = segment + 1
end

* Offset, resolve time and recovery of each sampled segment
let offsets = vector(12)
let resolves = vector(12)
let gains = vector(12)
let first_gains = vector(12)
let overdrive_min = 1
let recovery = 0
let segment = 0
while segment < 12
  let base = cycles * segment

* Read the top plates and preamplifier just before the two resolve decisions
  let t_plus = first + (base + 14) * period - 0.1n
  let t_minus = first + (base + 15) * period - 0.1n
  let d_plus = 10
  let d_minus = 10
  let p_plus = 10
  let p_minus = 10
  let f_plus = 10
  let f_minus = 10
  meas tran d_plus find top at=$&t_plus > /dev/null
  meas tran d_minus find top at=$&t_minus > /dev/null
  meas tran p_plus find preamp at=$&t_plus > /dev/null
  meas tran p_minus find preamp at=$&t_minus > /dev/null
  meas tran f_plus find preamp_first at=$&t_plus > /dev/null
  meas tran f_minus find preamp_first at=$&t_minus > /dev/null
  if d_plus = 10 or d_minus = 10 or p_plus = 10 or p_minus = 10 or f_plus = 10 or f_minus = 10
    echo "Error: the top-plate read failed in segment $&segment"
    let failures = failures + 1
  end
  let offsets[segment] = (d_plus + d_minus) / 2
  let overdrive = (d_plus - d_minus) / 2 / lsb
  let overdrive_min = min(overdrive_min, overdrive)
  let gains[segment] = (p_plus - p_minus) / (d_plus - d_minus)
  let first_gains[segment] = (f_plus - f_minus) / (d_plus - d_minus)

* Compare the top plates after the overload with those before it
  let t_recovered = first + (base + 17) * period - 0.1n
  let d_recovered = 10
  meas tran d_recovered find top at=$&t_recovered > /dev/null
  if d_recovered = 10
    echo "Error: the top-plate read failed in segment $&segment"
    let failures = failures + 1
  end
  if (segment % 2) = 0
    let recovery = max(recovery, abs(d_recovered - d_plus))
  else
    let recovery = max(recovery, abs(d_recovered - d_minus))
  end

* Time the decisions of cycles 14, 15 and 17 from the clock pin to the output that should rise
  let offset = offsets[segment]
  let slowest = 0
  let check = 0
  while check < 3
    if check = 0
      let cycle = 14
      let rising_p = 1
    end
    if check = 1
      let cycle = 15
      let rising_p = 0
    end
    if check = 2
      let cycle = 17
      let rising_p = ((segment % 2) = 0)
    end
    let t_edge = first + (base + cycle) * period - 0.1n
    let t_clock = -1
    let t_output = -1
    meas tran t_clock when v(clk)=$&half rise=1 td=$&t_edge > /dev/null
    if rising_p
      meas tran t_output when v(outp)=$&half rise=1 td=$&t_clock > /dev/null
    else
      meas tran t_output when v(outn)=$&half rise=1 td=$&t_clock > /dev/null
    end
    let resolve = t_output - t_clock
    if t_clock < t_edge or resolve < 0 or resolve > 2.5n
      echo "Error: decision of cycle $&cycle in segment $&segment is wrong or unresolved"
      let failures = failures + 1
    end
    let slowest = max(slowest, resolve)
    let check = check + 1
  end
  let resolves[segment] = slowest
  echo "comparator: segment $&segment offset $&offset V, overdrive $&overdrive LSB, after the overload $&d_recovered V, slowest decision $&slowest s"
  let segment = segment + 1
end

* Kick of each decision on the held full-scale input
let kick = 0
let cycle = 2
while cycle < 13
  let t_before = first + (cycles * 12 + cycle) * period - 0.1n
  let t_after = t_before + period
  let d_before = 10
  let d_after = 10
  meas tran d_before find top at=$&t_before > /dev/null
  meas tran d_after find top at=$&t_after > /dev/null
  if d_before = 10 or d_after = 10
    echo "Error: the top-plate read failed in the kick segment"
    let failures = failures + 1
  end
  let kick = max(kick, abs(d_after - d_before))
  let cycle = cycle + 1
end

* Release of the preamplifier short after the track edge
let t_track = -1
let t_release = -1
meas tran t_track when v(trkd)=$&half fall=1 td=10n > /dev/null
meas tran t_release when v(xdut.short)=$&half fall=1 td=10n > /dev/null
let release = t_release - t_track
if t_track < 0 or release < 0
  echo "Error: the release measure failed"
  let failures = failures + 1
end

* Comparator supply current over the decisions at 0.50 V common mode
let t_from = first + (cycles + 2) * period
let t_to = first + (2 * cycles) * period
let supply = 1
meas tran supply avg i(vddc) from=$&t_from to=$&t_to > /dev/null
if supply >= 0
  echo "Error: the supply current measure failed"
  let failures = failures + 1
end

* Small inputs after large ones of the other sign
* The first four segments run again at the whole-circuit tolerances of the converter testbench
* fixture, reltol 1e-3 with currents to 100 pA, and with steps of at most 0.1 ns. The second run
* makes a plot of its own, so the values of the first stay in tran1 and are named with it. Each
* small input counts from the offset that the first segment found.
let pass = 0
let wrong_positive = vector(2)
let wrong_negative = vector(2)
while tran1.pass < 2
  if tran1.pass = 1
    echo "comparator: simulating the first four segments at reltol 1e-3 with steps of at most 0.1 ns"
    option reltol=1e-3 abstol=1e-10
    tran 0.1n 452n 0 0.1n
    rusage time
  end
  let top_now = v(topp) - v(topn)
  let decided = v(outp) - v(outn)
  let positive = 0
  let negative = 0

* Read the offset after the search
  let t_offset = tran1.memory_first + 14 * tran1.period - 0.1n
  let offset_found = 10
  meas tran offset_found find top_now at=$&t_offset > /dev/null
  if offset_found = 10
    echo "Error: the offset read of the first segment failed"
    let tran1.failures = tran1.failures + 1
  end

* Read each decision's input just before its clock edge, and its output 2.5 ns after
  let index = 2
  while index < 54
    let decision = (index % 18) - 2
    if decision >= 0
      let t_edge = tran1.pattern_first + index * tran1.period
      let t_top = t_edge - 0.1n
      let t_decided = t_edge + 2.5n
      let d_top = 10
      let d_out = 10
      meas tran d_top find top_now at=$&t_top > /dev/null
      meas tran d_out find decided at=$&t_decided > /dev/null
      if d_top = 10 or d_out = 10
        echo "Error: the read of decision $&index of the small-input segments failed"
        let tran1.failures = tran1.failures + 1
      end
      let d_top = d_top - offset_found
      if d_top * d_out < 0
        if (decision % 2) = 0
          echo "Error: the large input $&d_top V of the small-input segments was decided the wrong way"
          let tran1.failures = tran1.failures + 1
        else
          if d_top > 0
            let positive = max(positive, d_top)
          else
            let negative = max(negative, -d_top)
          end
        end
      end
    end
    let index = index + 1
  end
  echo "comparator: pass $&tran1.pass, offset $&offset_found V, largest small input decided the wrong way $&positive V and -$&negative V"
  let tran1.wrong_positive[tran1.pass] = positive
  let tran1.wrong_negative[tran1.pass] = negative
  let tran1.pass = tran1.pass + 1
end
setplot tran1

* Figures
let tail_0v00_ua = 1e6 * tail_0v00
let tail_0v50_ua = 1e6 * tail_0v50
let tail_second_ua = 1e6 * max(tail_second_0v00, tail_second_0v50)
let tail_change_pct = 100 * abs(tail_0v00 - tail_0v50) / tail_0v00
let preamp_current_ua = 1e6 * max(tail_0v00 + tail_second_0v00, tail_0v50 + tail_second_0v50)
let pair_margin_mv = 1000 * pair_margin
let second_pair_margin_mv = 1000 * second_pair_margin
let offset_0v00_mv = 1000 * offsets[0]
let offset_msb_mv = 1000 * offsets[1]
let offset_lsb_mv = 1000 * offsets[11]
let offset_shift_mv = abs(offset_msb_mv - offset_lsb_mv)
let offset_bit9_mv = 1000 * offsets[1]
let offset_bit8_mv = 1000 * offsets[2]
let offset_bit7_mv = 1000 * offsets[3]
let offset_bit6_mv = 1000 * offsets[4]
let offset_bit5_mv = 1000 * offsets[5]
let offset_bit4_mv = 1000 * offsets[6]
let offset_bit3_mv = 1000 * offsets[7]
let offset_bit2_mv = 1000 * offsets[8]
let offset_bit1_mv = 1000 * offsets[9]
let offset_bit0_mv = 1000 * offsets[10]
let offset_spread_mv = 1000 * (vecmax(offsets[1,10]) - vecmin(offsets[1,10]))
let resolve_ns = 1e9 * vecmax(resolves)
let overdrive_lsb = overdrive_min
let gain_0v50 = gains[1]
let gain_0v05 = gains[11]
let first_gain_0v50 = first_gains[1]
let first_gain_0v05 = first_gains[11]
let kick_lsb = kick / lsb
let recovery_lsb = recovery / lsb
let release_ns = 1e9 * release
let supply_ua = -1e6 * supply
let wrong_positive_mv = 1000 * wrong_positive[0]
let wrong_negative_mv = 1000 * wrong_negative[0]
let whole_wrong_positive_mv = 1000 * wrong_positive[1]
let whole_wrong_negative_mv = 1000 * wrong_negative[1]
let whole_wrong_mv = max(whole_wrong_positive_mv, whole_wrong_negative_mv)
echo "tail_0v00_ua = $&tail_0v00_ua"
echo "tail_0v50_ua = $&tail_0v50_ua"
echo "tail_second_ua = $&tail_second_ua"
echo "tail_change_pct = $&tail_change_pct"
echo "preamp_current_ua = $&preamp_current_ua"
echo "pair_margin_mv = $&pair_margin_mv"
echo "second_pair_margin_mv = $&second_pair_margin_mv"
echo "offset_0v00_mv = $&offset_0v00_mv"
echo "offset_msb_mv = $&offset_msb_mv"
echo "offset_lsb_mv = $&offset_lsb_mv"
echo "offset_shift_mv = $&offset_shift_mv"
echo "offset_bit9_mv = $&offset_bit9_mv"
echo "offset_bit8_mv = $&offset_bit8_mv"
echo "offset_bit7_mv = $&offset_bit7_mv"
echo "offset_bit6_mv = $&offset_bit6_mv"
echo "offset_bit5_mv = $&offset_bit5_mv"
echo "offset_bit4_mv = $&offset_bit4_mv"
echo "offset_bit3_mv = $&offset_bit3_mv"
echo "offset_bit2_mv = $&offset_bit2_mv"
echo "offset_bit1_mv = $&offset_bit1_mv"
echo "offset_bit0_mv = $&offset_bit0_mv"
echo "offset_spread_mv = $&offset_spread_mv"
echo "resolve_ns = $&resolve_ns"
echo "overdrive_lsb = $&overdrive_lsb"
echo "gain_0v50 = $&gain_0v50"
echo "gain_0v05 = $&gain_0v05"
echo "first_gain_0v50 = $&first_gain_0v50"
echo "first_gain_0v05 = $&first_gain_0v05"
echo "kick_lsb = $&kick_lsb"
echo "recovery_lsb = $&recovery_lsb"
echo "release_ns = $&release_ns"
echo "supply_ua = $&supply_ua"
echo "wrong_positive_mv = $&wrong_positive_mv"
echo "wrong_negative_mv = $&wrong_negative_mv"
echo "whole_wrong_positive_mv = $&whole_wrong_positive_mv"
echo "whole_wrong_negative_mv = $&whole_wrong_negative_mv"
echo "whole_wrong_mv = $&whole_wrong_mv"
echo "failed_checks = $&failures"

* Report the processor time of the run
shell python3 $ROOT/bench/processor_time.py run
.endc

.end
