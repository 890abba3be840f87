StrongARM comparator testbench

* Supplies, with the comparator on its own source for the clock energy
VDD vdd 0 {vdd}
VDDC vdd_cmp 0 {vdd}
VSS vss 0 0

* Bit clock at 160 MHz through a kit gate, rising edges at 2 ns + k 6.25 ns
VCLK clk_source 0 PULSE(0 {vdd} 2n 0.1n 0.1n 3.025n 6.25n)
RCLK clk_source clk_in 50
XCLK clk clk_in vdd vss sg13g2_buf_2

* Inputs, each through the source impedance of a DAC top plate
* Each pass sweeps the difference from centre - span to centre + span in 60 cycles, first at 0.50 V common
* mode and then at 0.05 V. The first pass is coarse, and the second one is fine around the offsets it found.
.param span=30m center_msb=0 center_lsb=0
VINP inp_source 0 PWL(0n {0.5+(center_msb-span)/2} 375n {0.5+(center_msb+span)/2} 376n {0.5+(center_msb-span)/2}
+ 437.5n {0.05+(center_lsb-span)/2} 812.5n {0.05+(center_lsb+span)/2})
VINN inn_source 0 PWL(0n {0.5-(center_msb-span)/2} 375n {0.5-(center_msb+span)/2} 376n {0.5-(center_msb-span)/2}
+ 437.5n {0.05-(center_lsb-span)/2} 812.5n {0.05-(center_lsb+span)/2})
RINP inp_source inp 1k
RINN inn_source inn 1k
XCP inp vss cap_cmim w=27u l=27u $ 1.1 pF, as a DAC side
XCN inn vss cap_cmim w=27u l=27u

* Device under test, each output loaded by four kit inputs and its wire
XDUT inp inn clk outp outn vdd_cmp vss comparator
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

.control
save v(vdd) v(clk) v(inp) v(inn) v(outp) v(outn) i(vddc)
let pass = 0
while pass < 2
  tran 20p 812.5n
  let period = 6.25n
  let half = 0.5 * v(vdd)[0]
  let difference = v(inp) - v(inn)
  let segment = 0
  while segment < 2

* Find the first cycle of the ramp that OUTP wins
    let t_start = segment * 437.5n
    unlet t_flip
    meas tran t_flip when v(outp)=$&half rise=1 td=$&t_start > /dev/null
    let cycle = floor((t_flip - 2n) / period)

* Interpolate the offset between that cycle and the one before
    let edge = cycle + 1
    unlet t_edge t_before d_now d_before
    meas tran t_edge when v(clk)=$&half rise=$&edge > /dev/null
    meas tran t_before when v(clk)=$&half rise=$&cycle > /dev/null
    let t_read = t_edge - 10p
    meas tran d_now find difference at=$&t_read > /dev/null
    let t_read = t_before - 10p
    meas tran d_before find difference at=$&t_read > /dev/null
    let offset = (d_now + d_before) / 2
    echo pass $&pass common mode segment $&segment flips at cycle $&cycle with offset $&offset V

* Time the decision of the first cycle with at least 0.5 mV of overdrive
    let step = d_now - d_before
    let later = cycle + ceil((offset + 0.5m - d_now) / step)
    let edge = later + 1
    unlet t_resolve t_output
    meas tran t_resolve when v(clk)=$&half rise=$&edge > /dev/null
    meas tran t_output when v(outp)=$&half rise=1 td=$&t_resolve > /dev/null
    let resolve = t_output - t_resolve
    echo pass $&pass common mode segment $&segment resolves in $&resolve s at cycle $&later
    if segment = 0
      set offset_msb = "$&offset"
      set resolve_msb = "$&resolve"
    else
      set offset_lsb = "$&offset"
      set resolve_lsb = "$&resolve"
    end
    let segment = segment + 1
  end

* Centre a fine sweep on the offsets just found
  if pass = 0
    alterparam span = 1.5m
    alterparam center_msb = $offset_msb
    alterparam center_lsb = $offset_lsb
    reset
  end
  let pass = pass + 1
end

* Clock energy over the fine sweep at 0.50 V
unlet charge
meas tran charge integ i(vddc) from=0 to=375n > /dev/null

* Figures
let offset_msb_mv = 1000 * $offset_msb
let offset_lsb_mv = 1000 * $offset_lsb
let offset_shift_mv = abs(offset_msb_mv - offset_lsb_mv)
let resolve_msb_ns = 1e9 * $resolve_msb
let resolve_lsb_ns = 1e9 * $resolve_lsb
let resolve_ns = (resolve_msb_ns + resolve_lsb_ns + abs(resolve_msb_ns - resolve_lsb_ns)) / 2
let energy_fj = -1e15 * charge * v(vdd)[0] / 60
echo "offset_msb_mv = $&offset_msb_mv"
echo "offset_lsb_mv = $&offset_lsb_mv"
echo "offset_shift_mv = $&offset_shift_mv"
echo "resolve_ns = $&resolve_ns"
echo "energy_fj = $&energy_fj"
.endc

.end
