WILCA core, short trim search
* bench/sign.py prepends the corner's header, the cells, the parameter stop and the trim sources
* VT4 to VT0, which step TRIM1 through a few codes, one a frame, each change 1 ns after a
* channel-0 edge as in the delay sweep.
.include $ROOT/bench/core_fixture.inc

.tran 5n {stop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata delay_edges.txt v(clks) v(phase) v(xcore.trk0) v(xcore.trk1) v(trkd0) v(trkd1) v(xcore.xphase.state_late) v(xcore.xphase.state_late_n)
.endc
.end
