WILCA core, delay line trim sweep
.include $ROOT/bench/core_fixture.inc

* Trim code, one count a frame
* TRIM1 steps through codes 0 to 31, changing 1 ns after each channel-0 edge as the controller's
* clock-to-output would. A change on the edge itself moves channel 0's edge through the shared bias.
VT4 trimsource4 0 pulse(0 {vdd} 1676n 100p 100p 1599.9n 3200n)
VT3 trimsource3 0 pulse(0 {vdd} 876n 100p 100p 799.9n 1600n)
VT2 trimsource2 0 pulse(0 {vdd} 476n 100p 100p 399.9n 800n)
VT1 trimsource1 0 pulse(0 {vdd} 276n 100p 100p 199.9n 400n)
VT0 trimsource0 0 pulse(0 {vdd} 176n 100p 100p 99.9n 200n)

* Solve with KLU, which gives the same edges about a tenth faster on the extracted core
.option klu

* Give every node 1 aF to ground, without which one mismatch sample at tt stopped with a time step too
* small at the bias diode's node on a CLKS edge, whatever the tolerances and the integration order.
* The sign bench's core search leaves it out, since it moves the insertion delay that times the tone.
.option cshunt=1e-18

.tran 5n 3250n

.control
run
set wr_singlescale
set wr_vecnames
wrdata delay_edges.txt v(clks) v(phase) v(xcore.trk0) v(xcore.trk1) v(trkd0) v(trkd1) v(xcore.xphase.state_late) v(xcore.xphase.state_late_n)

* Report the processor time of the run
shell python3 $ROOT/bench/processor_time.py run
.endc
.end
