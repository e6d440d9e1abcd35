* nesaf pre2_cm: the second-stage row on its supply bands extracted with resistance, fed at their centre
* the bias cell and the common-mode amplifier are schematics; signoff supplies the row
.include ../build/netlist/nesaf_bias.spice
.include ../build/netlist/nesaf_cmbias.spice

* supplies
vvdd1 vdd1 0 {vdd}
vvdd2 vdd2 0 {vdd}

* reference and bias through 50 ohm
vvrb vrb_s 0 0.92656
rrb vrb_s vrb 50
vibias ib_s 0 {vdd}
iibias ib_s ib_n 100u
rib ib_n ibias 50

* both loops closed as in the core, the amplifier on the replica's output
xbias vdd1 vdd2 0 ibias vrb nb1 nb2 nbc voc1 vcm2 rs rs nesaf_bias
xcmbias vdd2 0 vcm2 nbc pb2 ro nesaf_cmbias

* every path balanced on VOC1, as each is at its own threshold
xrow vdd2 0 nb2 pb2 voc1 ro voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1
+ voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1
+ voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1
+ voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1
+ voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1
+ voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1
+ voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 voc1 q1p q1n q2p
+ q2n q3p q3n q4p q4n q5p q5n q6p q6n q7p q7n q8p q8n q9p q9n q10p q10n q11p q11n q12p q12n q13p
+ q13n q14p q14n q15p q15n q16p q16n q17p q17n q18p q18n q19p q19n q20p q20n q21p q21n q22p q22n
+ q23p q23n q24p q24n q25p q25n q26p q26n q27p q27n q28p q28n q29p q29n q30p q30n q31p q31n q32p
+ q32n q33p q33n q34p q34n q35p q35n q36p q36n q37p q37n q38p q38n q39p q39n q40p q40n q41p q41n
+ q42p q42n q43p q43n q44p q44n q45p q45n q46p q46n q47p q47n q48p q48n q49p q49n q50p q50n q51p
+ q51n q52p q52n q53p q53n q54p q54n q55p q55n q56p q56n q57p q57n q58p q58n q59p q59n q60p q60n
+ q61p q61n q62p q62n q63p q63n nesaf_pre2_array

.control
* Each path's output common mode is VDD2 at its column less its loads' drop, which follows its
* tail current, and that follows VSS at its column. The replica at the row's left end sets PB2 for
* every path, so a path's distance from RO counts as much as the spread itself.
op
let ro_v = v(ro)
let cm_max = 0
let cm_min = 10
let distance = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33
+ 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let cm = (v(q{$k}p) + v(q{$k}n)) / 2
  echo path $k cm $&cm
  if cm gt cm_max
    let cm_max = cm
  end
  if cm lt cm_min
    let cm_min = cm
  end
  if abs(cm - ro_v) gt distance
    let distance = abs(cm - ro_v)
  end
end
echo replica cm $&ro_v
let spread_mv = (cm_max - cm_min) * 1000
let replica_distance_mv = distance * 1000
let cm_spread_mv = spread_mv
if replica_distance_mv gt spread_mv
  let cm_spread_mv = replica_distance_mv
end
print spread_mv replica_distance_mv cm_spread_mv
.endc
.end
