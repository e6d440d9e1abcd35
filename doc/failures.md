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
