WILCA whole converter, power-down current
.param pd_level={vdd} test_en_level=0 test_convert_level={vdd}
.include $ROOT/bench/converter.inc

* input running during power-down
VINP inpsource 0 sin(0.5 0.4456 9.375e6 0 0 20)
RINP inpsource vinp 25
VINN innsource 0 sin(0.5 -0.4456 9.375e6 0 0 20)
RINN innsource vinn 25

* trim 16 kept through power-down
VTRIM4 test_trim4 0 {vdd}
VTRIM3 test_trim3 0 0
VTRIM2 test_trim2 0 0
VTRIM1 test_trim1 0 0
VTRIM0 test_trim0 0 0

.save i(VDD) i(VREFS)
.tran 1n 500n uic

.control
run

* supply and reference current over the last 300 ns
let ivdd = 1
let ivref = 1
meas tran ivdd avg i(VDD) from=200n to=500n > /dev/null
meas tran ivref avg i(VREFS) from=200n to=500n > /dev/null
if ivdd > 0
  echo "standby: the supply current measure failed"
else
  let supply = -1e6 * ivdd
  let reference = -1e6 * ivref
  let current = supply + reference
  echo "supply_ua = $&supply"
  echo "reference_ua = $&reference"
  echo "current_ua = $&current"
end

* Report the processor time of the run
shell python3 $ROOT/bench/processor_time.py run
.endc
.end
