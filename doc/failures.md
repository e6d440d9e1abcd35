# Design failures

Each entry is a failure met while building the converter, with its cause and the fix. Figures
name the run that showed them.

## Output latches at their metastable point in DC

The first operating point of the whole core (ramp, tt) drew 4.3 mA from VDDD with the clock
stopped. In every comparator the SR latch had settled at its metastable point (Q and QB at
0.88 V), so the output inverters conducted. The latch holds its state through reset, so DC has
no reason to pick a side, and Newton needed gmin stepping at every point of the chain bench's
DC sweeps. The benches that instantiate the core now include `benches/core_nodeset.spice`,
which starts every latch with TH low. The transient is unaffected, because the first decision
sets every latch.

## Results lost between analyses

The chain bench read its per-path gains from plots by number (ac1, ac2, ...). When a DC point
needed gmin stepping, ngspice made extra plots, the numbers moved, and the bench failed at tt
with "vector ac1.gain_1 is not available". The tap bench had the same fault with its DC tap
values and still printed tap_err_mv = 0, which signoff rejected because the run had errors.
The chain bench now keeps its results in control variables, and the tap bench reads its DC
values from the operating point's plot by the name held in `curplot`.

## Comparison operators in control blocks

In an ngspice control block, `>` and `<` redirect output. `let decision = vth > vsupply / 2` in
the offset bench redirected the rest of the line and left the TH voltage in `decision`, which
the bisection script then rejected as a decision of 5.8e-07. Every control block now uses
`gt`, `lt`, `le` and `ge`.

## Bisection state lost after each transient

The offset bench kept its bisection bounds as vectors, which live in the current plot. The first
transient made a new current plot, and the next step found no `step` or `vin`. The bounds are
now control variables.

## Ramp run time

With a 10 ps maximum step the typical ramp was still running after 11 minutes and would not fit
four corners into CI. The input ramp moves 7.8 mV a nanosecond and every clock edge is a
breakpoint of its source, so a 50 ps maximum step between edges loses nothing that the
decisions need. The typical ramp then took 26 minutes on one core.

## TH changed too early at ff_hot

The first ramp at ff_hot (`signoff sim signoff/nesaf.toml ramp --corner ff_hot`) read th_early_ns
= 0.178 against the 0.2 ns that the encoder's constraints take as TH's hold after the
comparators' clock edge. The comparator's TH inverter (0.84/0.15 and 1.68/0.15) drove only a
flip-flop D pin, because the TH route to the encoder had no wire estimate. TH now carries a
20 fF estimate in `nesaf_comp`, and the inverter is minimum size (0.42/0.15 and 0.84/0.15). The
next ramp runs (`signoff sim` at ff_hot and ss_cold, schematic) read th_early_ns = 0.279 at
ff_hot and th_late_ns = 0.769 at ss_cold, both inside the window.

## Chain bandwidth at ss_hot

`signoff sim signoff/nesaf.toml chain --corner ss_hot` read 237.7 MHz against the 250 MHz row,
with the gain at 20.6 and well clear of 15. The second stage's output pole (20 kohm on the
comparator input, the drains and a 10 fF wire estimate) set the bandwidth, and res_high_po is at
its high end there. The second stage now runs 25 % more current into 16 kohm loads, with 5/0.3
input pairs so that gm R and the 0.5 V drop stay where they were. This costs about 1.6 mW on
VDD2.

## Common-mode loop without gain at ss_cold

The first whole CI run (commit 55cd298) could not measure replica_pm at ss_cold. The replica
common-mode loop had a DC loop gain of -0.95 dB there, so it never crossed unity. Its pfet_01v8
loads need 1.24 V of gate drive for their 5 uA at tt (threshold near 1.0 V) and 1.35 V at
ss_cold, so the OTA held PB2 at 0.56 V and 0.35 V, where its own input device was in triode
(vds 0.05 V against vdsat 0.12 V). The second stage's pfet loads and their replica are now
pfet_01v8_lvt. PB2 sits at 1.02 V at tt and 0.70 V at ss_cold, the loop gain is 25 to 31 dB at
every corner, and its phase margin is 86 deg or more (`signoff sim signoff/nesaf.toml replica`
at each corner). The same run had the replica bench reading its AC results from plots by
number, which it now keeps in variables like the other benches.

## Device generators ignore the box

The first layout script drew every finger and resistor strip with the kit's generator procedures
at a chosen box, and Magic's DRC found overlapping devices at the origin of the slice. The
generators (`sky130::sky130_fd_pr__nfet_01v8_draw` and the res_high_po one) set the box to 0 0
before drawing, so they always draw at the origin of the edit cell. The script now draws each
device kind once into its own cell and places that cell as an instance. The slice then had no DRC
error in Magic's full rules.

## Output wiring over its budget in the first drawn slice

The first extraction of the array (`signoff run signoff/pre1_array.toml --only drc,lvs,pex`, a
build of the layout script before its first commit) gave each output net 16.9 to 17.6 fF of wiring,
5.3 fF of it to the other output of the same slice. The two output risers ran side by side on
metal3 for about 22 um, and every row track crossed the whole row. Each track now ends at its last
via, and the output risers lie 2.4 um apart with the tail nodes' risers between them. The next
extraction gave 13.7 to 14.7 fF an output net, 2.9 fF of it between the two outputs, against
8 fF of estimate plus about 9 fF of room at ss_hot.

## Gmin stepping at every point of the extracted array's DC sweep

The first run of `pre1_offset` on the extracted array (`signoff sim signoff/pre1_array.toml
pre1_offset --corner tt`, eight samples at once) took about 6 minutes a sample, because ngspice
needed gmin stepping at each of the 161 sweep points. The deck's copy run by hand needed it at
every point only with the kit's `ngbehavior=hsa` setting, which signoff uses. The stage is linear
over the sweep, so the sweep now takes 5 mV steps: 17 points read the same crossing as 161 points
(0.49028 mV against 0.49025 mV, seed 1, tt, extracted) in 28 s.

## Common-mode loop without gain at sf, -40 C

At sf, 1.7 V, -40 C with high resistors (`signoff sim crossings/crossings.toml replica --corner
sf_cold_rhigh_17`, schematic, commit 9501229) the replica loop never crossed unity and the run
was void. The common-mode amplifier's pfet_01v8 diode needed 1.30 V of gate drive for its 6.3 uA there, so MIR
sat at 0.40 V. The amplifier's tail sat at 0.38 V, which left its input device M1 with 17 mV
across it (operating point of the same deck). The amplifier had no gain, and the loop settled
where the replica's loads were fully on, with the replica output at 1.383 V and its loads 58 mV
into triode. The mirror is now an 8/4 pfet_01v8_lvt pair and the inputs are 4/1. The loop gain is
21.2 dB (ff, 1.7 V, 85 C, low resistors) to 38.5 dB (fs, -40 C, high resistors) over the locked
and crossing corners, with 73.4 deg of phase margin or more (commit 853f33c). The long devices
recover the loop gain that a low-Vt mirror's output resistance loses at the hot corners, which
was 18.5 dB at ff, 1.7 V, 85 C with 2/0.5 devices.

## V/R loop phase margin at ff, -40 C

The V/R loop had 56.8 deg of phase margin at ff, 1.9 V, -40 C with high resistors, and 57.4 deg at
1.7 V (`signoff sim crossings/crossings.toml replica`, schematic, commit 9501229). Its second pole
sits at RS, where the 64 kohm replica string meets its own capacitance and the OTA's gate (about
67 MHz at tt, from the phase at the 30 MHz crossing). Cold and fast devices raise the crossing
toward it. A 1.5 kohm res_high_po in series with the 34x34 MIM capacitor puts a zero near that
pole, and because both are res_high_po they move together over the resistor corners. The phase
margin is now 93.0 deg or more at every locked and crossing corner, and the start-up takes 1.54 us
to 1.90 us (commit 853f33c).

## First-stage tail headroom at ss, -40 C with low resistors

The chain bench read 31.7 mV of tail headroom at ss, 1.7 V, -40 C with low resistors and 38.0 mV
at fs, 1.7 V, 85 C with low resistors (`signoff sim crossings/crossings.toml chain`, schematic,
commit 793a155). The V/R loop holds I_t R1 at 0.45 V, so low resistors raise the tail current
(72 uA at ss, -40 C), and a 10/0.5 tail then needs about 0.1 V while the input pair's source sits
only 0.15 V above ground with the gates at 0.95 V. The tails are now 20/0.5. The NB1 diode is
twice as wide too, at 5.15 um, and there it needs no narrow-width correction. With the old 13 %
factor the drop I_t R1 read 0.399 V at tt instead of 0.45 V, and 0.458 V without it (operating
point of the replica deck). The tail headroom is now 57.9 mV at ss, -40 C with low resistors and
72.2 mV at fs, 85 C with low resistors, and 47.3 mV at the worst crossing, fs, -40 C with low
resistors, at full scale (design of commit 853f33c, chain bench of commit 9b3db11). The chain gain at ff, 1.7 V, 85 C with low resistors is
17.3.

## Chain bench run time

The chain bench ran the whole core, and every DC point of its threshold sweeps carried the 63
comparators' latches. With KLU it took 427 s at tt, 466 s at ss_hot and 489 s at ff_hot (commit
9501229, `signoff sim signoff/nesaf.toml chain`). The bench now builds the chain itself and loads
each second stage with nesaf_comp's input stage in reset (input pair, tail, precharge and flip
devices with CK low), which is what the core presents with the clock held low. On the same
design at tt the figures agree to five digits (gain 23.238, bandwidth 339.10 MHz, tail headroom
77.934 mV) and the run took 73 s. At commit 853f33c it took 88 s at tt, 86 s at ss_hot, 81 s at
ss_cold and 71 s at ff_hot, with other runs sharing the machine. Dynamic gmin stepping still
starts at every DC point, so the latches were not its only cause.
## Threshold hysteresis from the ladder near Nyquist

The sine bench (`signoff sim signoff/nesaf.toml sine`, 60.5 MHz, 64 samples, no mismatch,
schematic, commit d2e30c7) read an SNDR of 32.7 dB at tt and 32.1 dB at ss_hot,
6.3 dB and 6.8 dB under an ideal quantiser on the same samples. At ss_hot the end codes 0 and 63
were never seen.

We saved the first- and second-stage outputs of all 63 paths and eleven taps in a run outside CI
(the whole core at tt with the same sine over twelve input cycles). The first stage alone set the
position dependence. From the input crossing a nominal threshold to the path's first-stage output
crossing zero took 241 ps at T_32 and about 350 ps near T_10 and T_54, and the second stage added
an almost constant 270 ps. The taps at j = +16 and j = -16 moved by 22 mV and 11 mV peak-to-peak
at twice the input frequency, and their difference, which is path 48's threshold, stood 8.7 mV
high at the rising crossings and 17 mV low at the falling ones. Paths 14 and 16 behaved the same
way. Every quarter-scale threshold thus had about one LSB of hysteresis, and at 10 LSB a
nanosecond that is the 100 ps of extra delay.

The cause is the first stage's gate-drain capacitance into the ladder. Tap j drives a reference
gate in slice 32 + j (pair A, drain on OUTP) and one in slice 32 - j (pair B, drain on OUTN).
When the input passes, these drains swing in opposite senses, so the Miller charge pushes t(j)
and t(-j) apart, and always in the direction that moves the threshold away from the approaching
input. Charge through the gate-source capacitance is the same on t(j) and t(-j) and cancels. The
1.8 pF MIM capacitors at the ends and the centre are 730 ohm at 121 MHz and the middle of each
half of the string sits about 880 ohm from them, so nothing held the taps. The tap bench could
not see this, because it reads the taps 4 ns after a step, when they have settled.

The fix is a MIM capacitor of 22 x 22 um (about 1 pF) between t(j) and t(-j) for j = 1 to 34 in
`nesaf_ladder`. It acts on the difference that sets the thresholds, and a capacitor across the
pair counts twice for that difference against one to ground. The string must be drawn folded so
that t(j) and t(-j) lie side by side, and the 34 capacitors (about 16 500 um^2) can sit over it.
In the same diagnostic run with the fix, the threshold shift at the crossings is the same for
both directions to 0.2 mV, and what is left (3.6 mV at paths 16 and 48, 5.3 mV at paths 6 and 58)
is the static compression from the 50 ohm reference sources. The first stage's mean delay is
240 ps at T_32 and at most 248 ps at any path, and the second stage's mean delay stays within
30 ps of its value at T_32.

With the capacitors in place (commit 384221c, schematic, no mismatch) the sine bench reads:

| Corner | SNDR | SFDR | Ideal quantiser | Loss | Excess error | Codes off | Codes seen |
|---|---|---|---|---|---|---|---|
| tt, before | 32.7 dB | 35.1 dB | 39.0 dB | 6.3 dB | 0.20 LSB^2 | 16 | 0 to 63 |
| ss_hot, before | 32.1 dB | 35.3 dB | 39.0 dB | 6.8 dB | 0.23 LSB^2 | 22 | 1 to 62 |
| tt | 35.6 dB | 41.4 dB | 38.8 dB | 3.2 dB | 0.069 LSB^2 | 10 | 0 to 63 |
| ss_hot | 37.8 dB | 43.6 dB | 39.2 dB | 1.4 dB | 0.021 LSB^2 | 8 | 1 to 62 |

The typical loss is still over the 3 dB row, and on 64 samples that figure is noisy. The ideal
quantiser alone reads anywhere from 35.9 dB to 39.9 dB as the sine's phase moves within one
sample step, and a code that a threshold error of a few millivolts flips near a threshold costs up
to 0.8 dB. The same circuit with the sine's phase at 40 degrees instead of 17 (a copy of the deck
run outside CI at tt) reads an SNDR of 34.5 dB against 35.9 dB, a loss of 1.45 dB and an excess
of 0.050 LSB^2. Of the ten codes off at tt, four are end samples. Two poles for the chain's 329 MHz
bandwidth lose about 1.4 % of amplitude at 60.5 MHz, which moves the samples near the peaks 0.4
LSB inward, back across T_63 and T_1. That is linear, and the model's pole has it. Four are mid-scale samples 0.22 LSB from a threshold, where the 50 ohm
reference sources compress the thresholds (2.2 mV at path 40 in the diagnostic run) and the
second stage's delay still spreads by up to 27 ps between the middle and the ends. At ss_hot every
code off is an end sample. The excess error is inside the 0.06 LSB^2 that the SNDR budget gives
the dynamic error at ss_hot and just over it at tt.

With the first array drawn and extracted, 7 kohm loads and the gate tracks of the next entry
(`signoff sim signoff/nesaf.toml sine` at commit b9b9a92, no mismatch), the loss is 2.08 dB at tt
(SNDR 36.9 dB) and 2.63 dB at ss_hot (34.7 dB), inside the 3 dB row at both corners.

## Second-stage offset at ff_hot

The CI run of commit 0f5801a read 1.83 mV for the second stage's part of the offset at ff_hot
(sigma2 / A1, 30 samples) against its 1.73 mV allowance, with 3.41 mV in total. At the operating
point of path 32 at ff_hot (no mismatch, a run outside CI) the low-Vt pfet load has a gm of
25.8 uS against the pair's 487 uS. Its 10.9 mV um of threshold mismatch therefore adds only about
0.6 mV to the 4.9 mV that the 5/0.3 pair gives, and larger loads at the same W/L would have bought
about 1 %. We enlarged the pair instead and watched the chain's bandwidth at ss_hot
(`signoff sim signoff/nesaf.toml chain --corner ss_hot`, schematic, ladder capacitors in place):

| Second-stage pair | Comparator pair | chain_bw at ss_hot | Note |
|---|---|---|---|
| 6/0.36 | 4/0.2 | 249.4 MHz | under the 250 MHz row |
| 5.5/0.33 | 4/0.2 | 259.8 MHz | |
| 5/0.3 | 4/0.2 | 270.8 MHz | comparator 190.6 fJ a decision at tt against its 180 fJ budget |
| 5.5/0.33 | 3/0.15 | 266.1 MHz | kept |

The larger comparator pair would have taken a third off the comparator's part, but it cost
20 fJ a decision, so the comparator stays at 3/0.15. With the 5.5/0.33 pair (sigma_Vt 3.07 mV
against 3.47 mV) `signoff sim signoff/nesaf.toml offset --corner ff_hot` (30 samples, schematic,
commit 384221c) reads 3.09 mV in total, with 2.81 mV for the first stage, 1.54 mV for the second
and 0.71 mV for the comparator. The second stage and comparator together now take 1.70 mV. The
ladder's new capacitors draw mismatch too, so these 30 samples are other draws than before, and
the first stage's part moved from 2.50 mV to 2.81 mV with no change to the first stage. With two
4 um fingers for each input device (6.1 % more sigma1) the total would be 3.43 mV on these draws
and 3.15 mV on the earlier ones.

## Chain bandwidth at ss_hot with the drawn array

Once `signoff/nesaf.toml` took the array's layout key, `signoff sim signoff/nesaf.toml chain
--corner ss_hot` read 238.9 MHz against the 250 MHz row (commit 41b47a3, extracted array with
8 kohm loads and the 5.5/0.33 second-stage pair). The extracted wiring of 14.6 fF an output, 2.9 fF
of it to the other output, is about twice the 8 fF estimate that the schematic carried. We ran
the chain at ss_hot on four variants side by side (extracted, the same commit otherwise):

| First-stage load | Second-stage pair | chain_bw at ss_hot | gain |
|---|---|---|---|
| 8 kohm | 5.5/0.33 | 238.9 MHz | 20.7 |
| 8 kohm | 5/0.3 | 248.2 MHz | 20.5 |
| 7 kohm | 5/0.3 | 269.4 MHz | 20.8 |
| 7 kohm | 5.5/0.33 | 259.2 MHz | 21.0 |

The loads are now 7 kohm, and the second stage keeps the larger pair for its offset. The V/R
loop's replica is made of R1 units, so the tails follow to V_D1 / R1 (64.3 uA) and A1 moved only
from 3.08 to 3.01 at ss_hot. The first array's VDD1 power grows by the same 14 %, which takes it
over its 16 mW budget (a stretch row).

## Tap error from the drawn array's gate tracks

With the array extracted, `signoff sim signoff/nesaf.toml tap --corner ss_hot` read 9.5 mV
against the 3.9 mV row (8.9 mV at tt), where the schematic had read 0.05 mV. Every tap moved the
same way 4 ns after each full-scale step, most at the centre of the string and least near the
ends, so the string was taking a common charge. The extracted netlist gave each tap 3.56 fF to
VINP and 0.69 fF to VINN. Each input row's gate tracks ran REFA, REFB, INP, INN, so the tap on
a slice's REFB lay beside INP, and no tap lay beside INN. A differential step then
put about 1.4 fC into every tap. The gate tracks and their risers now run INP, REFA, REFB, INN.
A tap is REFA in one slice and REFB in its mirror slice, so it lies beside INP in one and beside
INN in the other. The extracted coupling is 3.36 fF and 3.71 fF, and the tap error is 0.21 mV at
tt and 0.20 mV at ss_hot (`signoff sim`, commit b9b9a92, extracted). The metal3 VSS strap
under the tails now starts right of the REFB riser, which had shorted every tap to VSS in the
first try of the new order.

The same common charge had cost the sine bench too. Before the new order it read a loss of
2.61 dB at tt and 3.87 dB at ss_hot (commit 098074f, extracted), and after it 2.08 dB and 2.63 dB.

## The first array's supply bands, extracted with resistance

The array was extracted with capacitance only, so its supply bands had only been checked by
sheet-resistance arithmetic. A scratch extraction with resistance (Magic's extresist on the GDS of
commit 5cecadb) and an operating point at tt, with no mismatch and the bands fed where they were
labelled, at the left end, read 18 mV of VDD1 drop and 18 mV of VSS rise at the far slices.
The rise under the tails cut their gate drive, and path 32's output common mode rose by 78 mV
from the lost current (path 63's by 193 mV). Cause: 8.75 um of metal4 for VSS and 4 um of metal2
to metal4 for VDD1 carried the whole 8 mA for 862 um, fed from one end. Fix: both bands also run
on metal5 with via4 along each slice, and both are labelled on metal5 at the array's centre.
With labels on metal5 at both ends and `joined`, the resistance extraction of `signoff` gave an
output common mode that fell steadily from left to right (28.7 mV of spread, a working tree on
top of commit 5cecadb), as if fed from one label; we did not find out how it treats the
second piece, and label the centre instead. The spread is then 5.1 mV at tt, symmetric about the
centre (`signoff sim signoff/pre1_rails.toml rails --corner tt`, commit c600e6c).


## Offset bench decisions that followed the time step

Cutting the offset bench's time, a larger maximum step (200 ps instead of 20 ps) moved the
comparator's threshold on tt sample 1 by 0.19 mV, twice the bisection's resolution. Two causes
were found. First, the output latch was not where the bench put it: the nodeset on Q and QB did
not survive the operating point's gmin stepping, which left the latch at its metastable point
(Q 0.89 V, QB 0.86 V, TH 1.02 V). The latch then fell one way or the other before or during the
decision, as the step happened to let it, and a latch falling during the decision disturbed
it. Second, with that fixed by an `.ic` on Q and QB, a scan of 12 inputs around the
threshold still gave decisions that were not monotonic at 200 ps, and a threshold 0.06 mV apart
between 20 ps and 5 ps steps. The comparator decides on millivolts between nodes that swing
1.8 V, and the mismatched path turns the common-mode error that the default reltol of 1e-3
allows into a differential one. At reltol 1e-4 the threshold was the same for steps of 5 to
200 ps and for gear at tt, and within 0.05 mV of a 5 ps, 1e-5 run at ss_cold (scratch decks
from the runs of `signoff sim signoff/nesaf.toml offset`, sample 1 at tt and ss_cold). With the
latch held and reltol 1e-4, the threshold with TH low before the edge and with TH high differ
by 0.001 mV (-0.248 mV and -0.247 mV, tt sample 1), so the latch's state does not matter once
it is defined. The bench now holds the latch with `.ic`, runs at reltol 1e-4 and lets
the step grow to 200 ps, and one sample takes about one minute instead of 1.5 to 2.3.

The sine bench had the same fault. Moving its step bound from 50 to 100 or 200 ps at the default
reltol changed four or two of its 64 codes at ss_hot by one, and the loss read 2.63 dB at 50 ps
and 2.14 dB at 100 and 200 ps (`signoff sim signoff/nesaf.toml sine --corner ss_hot`, commit
585aefd with the bound and reltol edited). At reltol 1e-4 the codes were the same at 50 and
200 ps, and so they were at 3e-4 with 200 ps, and the loss read 2.85 dB. The bench now runs at
reltol 3e-4 with a 200 ps bound, about 14 minutes a corner. A run at 1e-4 with 20 ps steps did not
finish within the bench's 30 minutes.

## A fresh operating point at every DC point of the block runs

The model's threshold sweep (276 points from -0.55 V to +0.55 V in 4 mV steps over the ladder,
array and 63 second stages, no latches) was stopped after 10.4 minutes at tt. Under signoff's
`ngbehavior=hsa`, ngspice solves every `.dc` point from scratch with gmin stepping, latches or not,
about 2.4 s a point. Reading the whole deck without hsa took 88 s and 2 GB before the sweep began.
The deck `benches/model/chain_dc_ac.sp` is read in hsa mode and sets `ngbehavior=a` (through
`source /dev/null`, which applies it) just before the sweep, so each point starts from the one
before. The outputs agreed with the hsa sweep to 2.4 uV on a six-point test, and the whole
DC and AC run takes about 32 s (`signoff sim` of `scripts/block_runs.py` at tt, scratch
configuration). The same cause is likely behind the gmin stepping of the chain and offset benches
above; they were not changed.

## Model and transistors apart on four Nyquist samples

The first sine run with the model beside the transistors (`signoff sim signoff/nesaf.toml sine
--corner tt`, extracted first array, parameters from the block runs of the same run) gave codes at
most one apart (row sine_code_diff met), but the model's excess error against the ideal quantiser
was 0.074 LSB² against the transistors' 0.046, 0.027 apart where the row allows 0.02. Four
samples differ by one code (2, 3, 34 and 35, near quarter scale). At each of them the model's own
input lies within 0.02 LSB (0.3 mV) of its threshold at the decision instant, and in each the
transistors decide as if they sampled 1 to 2 ps later than the model (0.17 V/ns of input slope).
The model's t_s is resolved to 2 ps in the equivalent-time run, whose comparators are driven from a
stiff 50 ohm source, while in the core the second stage drives them through about 10 kohm, where the
comparators' kickback settles more slowly. That run is the first recorded attempt.

The second attempt asked whether the transistors' codes were themselves that exact. The same
composed deck was run again at reltol 1e-4 with a 100 ps step bound instead of 3e-4 and 200 ps
(ngspice on the deck that `signoff sim` wrote, tt, 28 minutes), and all 64 codes came out the same,
so the difference lies in the model. In the CI run of commit eee4681 the row read 0.027 LSB² at tt
and 0.021 at ss_hot.

Before the third attempt, the ss_hot sine deck of that CI run was rerun by hand with every
second-stage output saved (ngspice on the composed deck, 17 minutes). All 11 samples on which the
model and the transistors differed at ss_hot, and the 4 at tt, differ in the direction of the
input's slope: the transistors decide as if later. At each of them the second-stage output Q_k of
the deciding path crosses zero 5 to 14 ps after the model's decision instant t_r + t_s, and the
comparator decided by its value after the crossing; on correctly decided samples the crossing came
14.3 to 22 ps after it and the comparator decided by the value before. So in the core the
comparators decide about 14 ps after the instant that the 50 ohm equivalent-time run gives. The
same run shows that the chain's own delay in the core depends on the clock's phase: against the
model's y (two poles, tau_k and the dynamic terms, all from runs with the comparators in reset),
the Q_k crossings of paths 17 to 48 lag by about 36 ps while the comparators evaluate, by about
10 ps late in reset and by about 3 ps in the first half nanosecond after CLK, and paths 1 to 16
and 49 to 63 lag some 2 to 8 ps more than the middle ones.

The third attempt (commit a02a7fd) drove each comparator of the equivalent-time run from its own
nesaf_pre2, biased as in the core, and timed the flips from the crossings of a twin second stage
loaded by a comparator input in reset. t_s rose by 9.4 ps at tt and 18.9 ps at ss_hot. `signoff sim
signoff/nesaf.toml sine` at each corner (extracted first array): at tt every code agreed and the
row read 0 LSB² (loss 2.01 dB); at ss_hot it read 0.041 LSB² with the codes at most one apart, and
the loss, whose ideal reference takes t_s as part of the chain's delay, rose to 3.79 dB, over its
3 dB row. The later t_s is right for the middle paths but the end paths' extra lag is not in the
model, and the two no longer cancel. The change was reverted: the 50 ohm run's t_s meets every row
but this one. The row stays pending after three recorded attempts. What it would take is a dynamic
term measured with the comparators evaluating in the run, at the decision instant itself, which
crossings cannot give (they are disturbed by the kickback there); a clocked chain run long enough
to place decisions near every threshold costs about as much as the transistor sine itself.

## CI time over its budget with the model's benches

The CI run of commit eee4681 (`.ci/run` in a fresh clone, empty HOME, 8 cores) passed in 79.1
minutes against the 75 that we allow, up from 58.7 minutes. Every ramp and sine now runs the block
runs before its transistors (about 6 and 4.7 minutes under load), the sndr bench adds five samples
of 6.1 to 6.6 minutes, and the new circuit fault reruns the chain at four corners. signoff starts
runs in the order of the rows, locked ones first, so the two sines, whose rows are the project's
own, started about 58 minutes in and ended last. The main configuration now runs seven at a time
with the first array's configurations beside it (they ended after 37 minutes), which the memory
allows because the ramps and the sines never run together. Not yet done: shorter comparator block
runs (63 comparators cost about 2.5 s a cycle) and the offset bench's transients, the two largest
remaining costs. The offset, chain and first-array offset benches then ran their DC sweeps without
gmin stepping at every point, and `.ci/run` of commit 46a5b17 passed in 64.5 minutes; the row
ci-time was removed.

## Offset bisection without its bracket ends

To save two of the offset bench's eight transients, the bisection stopped simulating the bracket's
ends and began at its midpoint. The CI run of commit 1d4dac3 failed on it: scripts/offset_post.py
reads the first two steps as the ends of the bracket, and at ff_hot sample 1 the first two midpoint
steps both decided 0 (at tt the two samples of a `signoff sim` had happened to pass). The bench
simulates the ends again; it keeps the DC sweep in ngbehavior=a, which gave the same decisions and
figures on tt sample 1 in 45.5 s instead of 53.8 s.

## The encoder's Gray register took a CLK fall through x twice

The first encoder registered TH and then the Gray word on two falling edges in a row. A CLK fall
that reaches Icarus as 1, x, 0 is two negedges, so the second register loaded the word of the TH
just captured and the word came out a period early. The encoder bench's x-edge case caught it: one
of the six x-edge words was wrong (rerun on a scratch copy with the Gray word loaded straight from
the falling edge). The word is now held on the rising edge between the two falling-edge registers,
so a doubled falling edge loads each register with the value it already holds. The latency stays
1.5 periods.

## d_cosim in the transistor ramp cost half as many time steps again

With the encoder's d_cosim subcircuit inside the transistor ramp, the ramp at tt took 31.5
minutes, of which 27.5 went to the transistors (`signoff sim` at tt on an idle machine). Runs of
the first 150 ns of the same deck showed why: 2045 time points and 2.7 minutes without any
event-driven instance, and 2982 to 3047 points and 3.8 to 4.2 minutes with the encoder, with its
outputs left digital, with a lone adc_bridge on CLK, or with a digital clock source whose edges
fell on the pulse source's own breakpoints. The encoder does not load the core beyond its port
buffers, which the deck keeps, so the ramp now saves CLK, rst_n and TH and replays them into the
same d_cosim subcircuit in a second ngspice run of about 20 s. On the tt ramp above, the 128
words of the replay equal those of d_cosim inside the transistor run.

## CI time on a slower host

`.ci/run` of commit 17cb8af took 64.5 minutes here and 119.7 on another machine of the same kind,
19 s under the hard limit of 120, and the logic was still to come. Three changes took the time
back. TH was loaded by 63 dfxtp_1 flip-flops standing in for the encoder's registers, whose
internal clock nodes the transient had to follow. The routed encoder puts one
clkdlybuf4s15_1 on every TH port, so the decks now load TH with that cell: 200 ns of the ramp at tt
took 4.25 minutes against 5.75 with the flip-flops and 4.2 with no load at all. The ramp replays
its waveforms into d_cosim afterwards (above). The offset bench needs five transients a sample
instead of eight: it searches the same 64 cells from the middle 32 outwards and simulates an end
of that first bracket only when the threshold may lie beyond it, and it skips Newton's first
try at each operating point, which never converged there. Twelve samples at the four corners gave
the same offsets as before to 0.00001 mV. Device bypass would have halved each transient, but on
tt sample 4 it settled the operating point with the second stage's outputs at 1.78 V and moved
that offset by 0.28 mV, so it stays off. With the sine starting beside the ramps, `.ci/run` of
commit dedd2cb took 47.5 minutes here.

## The O route's load under the chain's bandwidth

The first array's outputs sit 29 to 41 um up each slice, and the way down to a second-stage row
below it runs through the VSS strap and the 44 um tap channel, about 76 um of metal3 a line. With
the second stage's row above the array instead, each output riser continues straight up through
the VDD1 band to the array's top edge: 36.4 um for OUTP and 33.6 um for OUTN at 7 kohm loads.
Estimated with Magic's sky130 coefficients at 6.1 and 5.8 fF a node and put on every O node, it
took the chain bench at ss_hot from 260.6 to 247.5 MHz (schematic second stage with its 10 fF
estimate on Q, extracted first array), under the 250 MHz row. Drawn, the exit added 4.6 fF to
O32P (14.6 to 19.2 fF of extracted wiring) and read 248.4 MHz. The first drawing left 0.3 um gaps
in the band's metal3 around the risers, which broke Magic's 0.4 um spacing to metal3 wider than
3 um (met3.3d) twice a slice; the gaps are now 0.4 um. The bandwidth came back through R1 and the
drawn second stage (below).

## R1 lowered until the second stage's loads left saturation

R1 sets the V/R loop's current, and the second stage's tails mirror the same loop, while the
common-mode loop holds the pfet loads' drop at 0.5 V and the 16 kohm resistors take a fixed share
of the current. Lowering R1 for the first pole therefore pushed the extra current into the pfet
loads, whose vdsat grew until they left saturation at ff_hot: the load headroom read 116.6 mV at
7.0 kohm, 52.3 at 6.5, -11.3 at 6.0 and -76.5 at 5.5 (chain bench, drawn first array and second
stage). Lowering the second stage's resistors with it moves that current back into them: at
6.5 kohm and 14.4 kohm the load headroom is at least 123 mV at every corner.

## The first drawn second stage cost 44 MHz

The first pitch cell of the second stage had its pair at the bottom, beside the arriving inputs,
and three 1.41 um strips a load side. Extracted, it took the chain bench from 288.7 MHz on the
schematic to 244.6 MHz at ss_hot. Each output carried 6.3 fF of wiring, 2.6 fF of it the 30 um
line up to the top edge, and the kit's resistor model puts the strips' own capacitance at their
ends, 3.8 fF on each output at 300 MHz. The cell was redrawn with 0.69 um strips (two a side,
1.0 fF on the output) and with the pair and loads at the top, so that the outputs leave in a few
micrometres and the less sensitive inputs climb instead, in channels between the strips: 3.9 fF
on each output and 3.9 fF on each input. With R1 at 6.5 kohm the chain bench at ss_hot read
258.2 MHz with the first cell and 285.4 MHz with the redrawn one.

## Second-stage dummies that LVS kept

The pair's dummy fingers had their gates on VSS and both diffusions on S. signoff drops a device
only when its drain, gate and source share one net, so LVS counted four nfets in the layout
against three in the schematic. Each dummy's gate is now tied to its outer diffusion.

## A fault that no longer reached the benches

The planted fault pre2_load_doubled typed each second-stage load as two loads in series in the
schematics of the stage and of the replica. Once the second stage was drawn, neither line existed
(the replica left nesaf_cmbias), and a schematic edit would not have reached the benches, which
simulate the extracted cell. The fault now patches the sizing calculation, so that each drawn
strip gets the whole load's length, and the layout is rebuilt.

## Reruns by hand outside signoff's settings

A signoff run folder's deck, rerun by hand with ngspice, read 263 MHz where signoff had read 292
for the same circuit, because ngspice did not find the folder's .spiceinit (ngbehavior=hsa), which
scales the extracted netlist. Hand reruns set SPICE_USERINIT_DIR to the run folder.

## A pending row left under a met row

`.ci/run` of commit 3918490 ended with rc 2 after 36.5 minutes: `signoff/nesaf_sine.toml` met
sine_excess_agreement (0.016 LSB² at tt, 0 at ss_hot) with the drawn second stage, and signoff
fails a configuration whose pending list holds a row under which nothing fails. The row was taken
off `signoff/pending`; every other configuration of that run ended SIGNOFF PASS.
