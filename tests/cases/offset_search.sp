Search of an ideal comparator, run log for the offset post script's tests
* Run from tests/cases: ngspice -b offset_search.sp > offset_search.log
* The search is the offset bench's, about a crossing at 1 mV. The behavioural comparator decides 1
* above 2.7 mV, outside the first bracket, so the search moves out once.
vin inp 0 dc 0
bcmp out 0 v = v(inp) > 2.7m ? 1.8 : 0
rout out 0 1meg
.control
set num_threads=1
set off12 = 1m
set lo = 16
set hi = 48
set lo_known = 0
set hi_known = 0
set step = 0
while $step < 16
  let span = $hi - $lo
  if span gt 1
    let k = floor(($lo + $hi) / 2)
    set k = "$&k"
  else
    if $lo_known = 0
      set k = $lo
    else
      if $hi_known = 0
        set k = $hi
      else
        break
      end
    end
  end
  let vin = $off12 + ($k - 32) * 6m / 64
  set vin = "$&vin"
  alter vin dc = $vin
  op
  let decision = v(out) gt 0.9
  echo bisect $step $vin $&decision
  if $k = $lo
    if decision
      if $lo = 0
        break
      end
      set hi = $lo
      set hi_known = 1
      let lo = $lo - 16
      set lo = "$&lo"
      set lo_known = 0
    else
      set lo_known = 1
    end
  else
    if $k = $hi
      if decision
        set hi_known = 1
      else
        if $hi = 64
          break
        end
        set lo = $hi
        set lo_known = 1
        let hi = $hi + 16
        set hi = "$&hi"
        set hi_known = 0
      end
    else
      if decision
        set hi = $k
        set hi_known = 1
      else
        set lo = $k
        set lo_known = 1
      end
    end
  end
  let step = $step + 1
  set step = "$&step"
end
.endc
.end
