* nesaf pre1_offset: first-stage input offset about T_32, one mismatch sample a run
.param mc_mm_switch=1
.param vcm=1.2 vdset=0

.include pre1_fixture.spice

.control
save o32p o32n

* DC zero crossing of path 32 alone, without the second stages that the offset bench adds. The
* stage is linear over the sweep: 5 mV steps read the same crossing as 0.5 mV steps to within
* 0.1 uV, and 10 mV steps the same as 5 mV steps to within 0.001 mV on four samples at tt. In
* signoff's ngbehavior=hsa every DC point starts from scratch with gmin steps; the sweep runs in
* plain ngbehavior=a (reading any file applies the mode), where each point starts from the one
* before: tt sample 1 read a crossing 0.003 mV away in half the time.
set ngbehavior=a
source /dev/null
dc vd -40m 40m 10m
let first = v(o32p) - v(o32n)
meas dc off1 when first=0
let off1_mv = off1 * 1000
print off1_mv
.endc
.end
