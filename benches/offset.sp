* nesaf offset: comparator-path input offset about T_32, one mismatch sample a run
.param mc_mm_switch=1
.param vcm=1.2 vdset=0

.include ../spice/nesaf_pre1_array.spice

* supplies
vvdd1 vdd1 0 {vdd}
vvdd2 vdd2 0 {vdd}
vvddd vddd 0 {vddd}

* references and bias through 50 ohm
vvrt vrt_s 0 1.47344
rrt vrt_s vrt 50
vvrb vrb_s 0 0.92656
rrb vrb_s vrb 50
vibias ib_s 0 {vdd}
iibias ib_s ib_n 100u
rib ib_n ibias 50

* differential input about mid-scale
vd vd 0 {vdset}
binp inp_s 0 v={vcm}+v(vd)/2
rinp inp_s vinp 50
binn inn_s 0 v={vcm}-v(vd)/2
rinn inn_s vinn 50

* one rising edge at 1 ns; TH is read at 4.9 ns, before CK falls
vclk clk_s 0 pulse(0 {vddd} 1n 100p 100p 3.9n 8n)
rclk clk_s clk 50

xladder vrt vrb 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ tap64 tap65 tap66 tap67 tap68 tap69 nesaf_ladder
xbias vdd1 vdd2 0 ibias vrb nb1 nb2 nbc voc1 vcm2 rs rs nesaf_bias
xreplica vdd2 0 voc1 voc1 nb2 pb2 ro ro nesaf_pre2
xcmbias vdd2 0 vcm2 nbc pb2 ro nesaf_cmbias
xarray vdd1 0 vinp vinn nb1 vrb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45
+ tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61
+ tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 vrt o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p
+ o6n o7p o7n o8p o8n o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n o16p o16n
+ o17p o17n o18p o18n o19p o19n o20p o20n o21p o21n o22p o22n o23p o23n o24p o24n o25p o25n o26p
+ o26n o27p o27n o28p o28n o29p o29n o30p o30n o31p o31n o32p o32n o33p o33n o34p o34n o35p o35n
+ o36p o36n o37p o37n o38p o38n o39p o39n o40p o40n o41p o41n o42p o42n o43p o43n o44p o44n o45p
+ o45n o46p o46n o47p o47n o48p o48n o49p o49n o50p o50n o51p o51n o52p o52n o53p o53n o54p o54n
+ o55p o55n o56p o56n o57p o57n o58p o58n o59p o59n o60p o60n o61p o61n o62p o62n o63p o63n
+ nesaf_pre1_array

* second stages on the middle paths, one comparator on path 32
xpre2_28 vdd2 0 o28p o28n nb2 pb2 q28p q28n nesaf_pre2
xpre2_29 vdd2 0 o29p o29n nb2 pb2 q29p q29n nesaf_pre2
xpre2_30 vdd2 0 o30p o30n nb2 pb2 q30p q30n nesaf_pre2
xpre2_31 vdd2 0 o31p o31n nb2 pb2 q31p q31n nesaf_pre2
xpre2_32 vdd2 0 o32p o32n nb2 pb2 q32p q32n nesaf_pre2
xpre2_33 vdd2 0 o33p o33n nb2 pb2 q33p q33n nesaf_pre2
xpre2_34 vdd2 0 o34p o34n nb2 pb2 q34p q34n nesaf_pre2
xpre2_35 vdd2 0 o35p o35n nb2 pb2 q35p q35n nesaf_pre2
xpre2_36 vdd2 0 o36p o36n nb2 pb2 q36p q36n nesaf_pre2
xclock vddd 0 clk ck ckb nesaf_clkdrv
xcomp vddd 0 q32p q32n ck ckb th nesaf_comp
xflop clkn th 0 0 vddd vddd q sky130_fd_sc_hd__dfxtp_1
vclkn clkn 0 0

* The output latch starts from TH low. A nodeset did not hold it: the operating point left it
* metastable, and the time step then decided when and how it fell.
.ic v(xcomp.q)=0 v(xcomp.qb)={vddd}

* The comparator decides on millivolts between nodes that swing 1.8 V, and a mismatched path turns
* common-mode step errors into differential ones. At the default reltol of 1e-3 the decisions near
* threshold changed with the maximum step (a 0.15 mV spread at tt). At 1e-4 the threshold is
* within 0.05 mV of a 5 ps, 1e-5 run, half a bisection step.
.options reltol=1e-4

.control
save o32p o32n q32p q32n th vddd

* DC zero crossings of the first and second stage on path 32, in 8 mV steps (on tt sample 1 the
* crossings moved by under 0.01 mV against 4 mV steps). In signoff's ngbehavior=hsa every DC point
* starts from scratch with gmin steps, so the sweep runs in plain ngbehavior=a (reading any file
* applies the mode), where each point starts from the one before: the same crossings on tt sample 1
* in 8 s less. The transients go back to hsa, in which the decisions below were checked.
set ngbehavior=a
source /dev/null
dc vd -24m 24m 8m
let first = v(o32p) - v(o32n)
let second = v(q32p) - v(q32n)
meas dc off1 when first=0
meas dc off12 when second=0
let off1_mv = off1 * 1000
let off2_mv = (off12 - off1) * 1000
print off1_mv off2_mv

set ngbehavior=hsa
source /dev/null

* Search for the first decision after the operating point on a grid of 64 cells of 0.094 mV over
* the second stage's crossing +-3 mV. The comparator's own offset referred to the input is under
* 0.7 mV sigma at every corner, so the search starts on the middle 32 cells and moves out by 16
* cells when an end fails, which still covers +-3 mV (over 4 sigma). An end of the first bracket
* is simulated only when the last bracket still holds it, so the threshold always lies between
* two simulated decisions, and a typical sample needs five transients instead of eight.
*
* One decision a transient: on tt sample 1, deciding at the second edge of a 16.2 ns run gave the
* same nine decisions in 1.7 times the time. On tt samples 1 to 3, one run making eight decisions
* on 4 ns clock cycles, with alter and resume between them, took as long as eight runs, because
* the reset at the falling edge costs as many time steps as the decision. Moving the input by
* alter without a reset slowed each transient by about what the reset saves, so each step resets.
* The search state lives in variables, because each transient makes a new current plot.
* TH is read just before CK falls. Reading it at 2 ns, 1 ns after the edge, gave the same
* thresholds on four samples at tt but thresholds one or two steps higher on all four at ss_cold.
* The circuit is static except around the edge, so the step may grow to 200 ps. Against 20 ps
* steps, four samples at tt gave the same thresholds and four at ss_cold two the same and two one
* step lower.
*
* The operating point goes straight to gmin stepping (noopiter): on tt sample 1 plain Newton had
* not converged after 400 iterations, and on tt sample 4 the option left the transient unchanged.
* Device bypass must stay off. On tt sample 4 it settled the operating point with the second
* stage's outputs at 1.78 V instead of 1.23 V, and the decision at 1.82 mV flipped.
set off12 = "$&off12"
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
  alterparam vdset = $vin
  reset
  option noopiter
  tran 20p 5.1n 0 200p
  meas tran vth find v(th) at=4.9n
  meas tran vsupply find v(vddd) at=4.9n
  let decision = vth gt vsupply / 2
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
let offc_mv = (($lo + $hi) / 2 - 32) * 6 / 64
print offc_mv
.endc
.end
