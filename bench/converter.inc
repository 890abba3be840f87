* WILCA converter testbench fixture
* The including deck sets pd_level, test_en_level and test_convert_level, drives
* vinp, vinn and test_trim4 to test_trim0, and runs the analysis.
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/channel.sp
.include $ROOT/circuits/wilca_analog.sp
.include $ROOT/bench/controller_cosim.sp

* Whole-circuit tolerances
* Keep trtol at its default, which ngspice otherwise cuts to 1 for the controller's XSPICE devices.
* Gear at reltol 1e-3 takes less than half the time of reltol 1e-4. Trapezoidal integration is a
* quarter faster still but stopped with a time step too small within conversions at every corner.
* Give currents an absolute tolerance of 100 pA. At the default 1 pA a cut step never converged
* again and runs stopped with a time step too small, at a fixed step naming the branch of VDDL.
.option xtrtol=7 reltol=1e-3 method=gear abstol=1e-10

* Largest step
* The sine and sign decks pass max_step to .tran. With steps of 80 ps and 0.1 ns, gear's solution of
* the first comparator's latch, whose time constant was about 32 ps at fast_hot, changed sign from
* step to step, and inputs of up to 0.98 mV went the wrong way. The comparator now has a second
* preamplifier stage and a latch of about 67 ps at fast_hot, and its bench repeats its small-input
* decisions at this step and these tolerances. The standby deck holds the comparators off and
* leaves its step free.
.param max_step=0.1n

* supplies and bias
* The whole circuit has no DC solution that ngspice finds, so the decks start from zero with
* uic and the supplies ramp up over the first 10 ns, before reset is released. A 5 ns ramp stopped
* with a time step too small at fast_hot.
VDD vdd 0 pwl(0 0 10n {vdd})
VDDL vddl 0 pwl(0 0 10n {vdd})
VREFS vrefsource 0 pwl(0 0 10n {vref})
RREF vrefsource vref 10
IBIAS 0 ibias 10u

* clocks, 100 ps edges through 50 ohm
VCLKS clkssource 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
RCLKS clkssource clks 50
VCLKB clkbsource 0 pulse(0 {vdd} 3.125n 100p 100p 3.025n 6.25n)
RCLKB clkbsource clkb 50

* Reset
* RST_N rises and falls once after time zero, because Icarus sees an input only when it changes.
* It is released while CLKS is low, so edge 0 at 25 ns is channel 0's.
VRST rstsource 0 pwl(0 0 8n 0 8.1n {0.9*vdd} 8.5n {0.9*vdd} 8.6n 0 15n 0 15.1n {vdd})
RRST rstsource rst_n 50
VPD pdsource 0 {pd_level}
RPD pdsource pd 50

* controller mode pins
VAVG avg32 0 0
VTESTEN test_en 0 {test_en_level}
VTESTCONVERT test_convert 0 {test_convert_level}

Xanalog vinp vinn clks clkb pd rst_n ibias
+ trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 dither1 dither0
+ code0_9 code0_8 code0_7 code0_6 code0_5 code0_4 code0_3 code0_2 code0_1 code0_0
+ code1_9 code1_8 code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ phase clksg vref vdd 0 wilca_analog

* controller outputs buffered from their own supply, so VDD carries the analog macro alone
Xcontroller clksg rst_n phase
+ code0_9 code0_8 code0_7 code0_6 code0_5 code0_4 code0_3 code0_2 code0_1 code0_0
+ code1_9 code1_8 code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ avg32 test_en test_convert test_trim4 test_trim3 test_trim2 test_trim1 test_trim0
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ invert cal_done cal_err dir trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 dither1 dither0
+ vddl 0 controller
