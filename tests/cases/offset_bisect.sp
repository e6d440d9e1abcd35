Bisection of an ideal comparator, run log for the offset post script's tests
* Run from tests/cases: ngspice -b offset_bisect.sp > offset_bisect.log
* The behavioural comparator decides 1 above 3.3 mV. Steps 1 and 2 test the bracket's ends.
vin inp 0 dc 0
bcmp out 0 v = v(inp) > 3.3m ? 1.8 : 0
rout out 0 1meg
.control
set num_threads=1
set low = -0.05
set high = 0.05
alter vin dc = $low
op
let decision = v(out) gt 0.9
echo bisect 1 $low $&decision
alter vin dc = $high
op
let decision = v(out) gt 0.9
echo bisect 2 $high $&decision
set step = 2
repeat 8
  let mid = ($low + $high) / 2
  let next = $step + 1
  set step = "$&next"
  set vin = "$&mid"
  alter vin dc = $vin
  op
  let decision = v(out) gt 0.9
  echo bisect $step $vin $&decision
  if decision
    set high = "$vin"
  else
    set low = "$vin"
  end
end
.endc
.end
