* nesaf rails: the first array on its supply bands extracted with resistance, fed at their centre
.param vcm=1.2 vdset=0

.include pre1_fixture.spice

.control
* Operating point at mid-scale. Each path's output common mode is VDD1 at its slice less half its
* tail current through a 6.5 kohm load, whether the path is balanced or steered, so its spread over
* the 63 paths is the drop along VDD1 plus the tail current lost to the rise along VSS.
op
let cm_max = 0
let cm_min = 10
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
+ 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let cm = (v(o{$k}p) + v(o{$k}n)) / 2
  echo path $k cm $&cm
  if cm gt cm_max
    let cm_max = cm
  end
  if cm lt cm_min
    let cm_min = cm
  end
end
let cm_spread_mv = (cm_max - cm_min) * 1000
print cm_spread_mv
.endc
.end
