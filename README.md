# nesaf

nesaf is a 6-bit, 125 MS/s flash ADC on SKY130 for the baseband of a WLAN receiver. A single
res_high_po string gives both polarities of every threshold, so the differential input needs no
track-and-hold. Two averaged preamplifier stages amplify each threshold crossing before 63
double-tail comparators decide on the rising clock edge. The headline figure is an untrimmed
comparator-path offset sigma of at most 4 mV (0.26 LSB) with no missing codes at every corner.

The design follows the averaged two-stage flash of "Design of a CMOS High-Speed 8-bit 100MS/S ADC
core" (ESA-ESTEC GSTP presentation), in particular its sections "Measurement analysis" and
"Redesign", which trace that converter's missing codes to the second stage's output common mode.
Here the second stage's common mode is set by replica bias, and the first stage's tail current by
a V/R loop, so both stages keep their gain and headroom over process, supply and temperature.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the ports, operating conditions,
results, power, offset budget, timing and the model's accuracy in one place, with its plots.

## Block diagram

```
  VINP, VINN (1.2 V common mode, 1.0 V p-p differential)
      |
      v
  +----------------+   O1..O63    +-------------+   Q1..Q63   +------------------+   TH1..TH63
  | nesaf_pre1     |------------->| nesaf_pre2  |------------>| nesaf_comp       |------------>
  | 71 slices,     |              | 63 stages   |             | 63 double-tail   |
  | averaged       |              |             |             | comparators with |
  +----------------+              +-------------+             | SR output latch  |
      ^ taps t(-35..35)   ^ NB1        ^ PB2, NB2             +------------------+
      |                   |            |                               ^ CK, CKB
  +----------------+  +------------+  +--------------+        +------------------+
  | nesaf_ladder   |  | nesaf_bias |  | nesaf_cmbias |        | nesaf_clkdrv     |<-- CLK
  | 70 x ~100 ohm  |  | IBIAS, V/R |  | replica and  |        +------------------+
  +----------------+  | loop       |  | OTA          |
    ^ VRT     ^ VRB   +------------+  +--------------+
```

The code is the number of ones in TH[63:1]. Comparator k trips at (k - 32) LSB, and one LSB is
15.625 mV.

## Results

Every figure in this section comes from the whole CI run (`.ci/run` in a fresh clone with an
empty HOME) of commit 3c2c162, which ended SIGNOFF PASS on every configuration, except where a
line names another run. The CI run of commit 3918490, the same design, printed the same figures. In every transistor figure
the first preamplifier array and the second stage are extracted from their layouts, and every
other block is its schematic with junction areas and estimated wire loads. The model's figures
come from the model, with parameters from block runs of the same cells at the same corner and
sample. The headline figures, worst over the four corners (tt, ss_hot, ss_cold, ff_hot):

| Figure | Limit | Result |
|---|---|---|
| comparator-path offset sigma, untrimmed, to plan with | at most 4 mV | 3.30 mV (ff_hot) |
| missing codes, bubbles and falls on the 128-cycle ramp | 0 | 0 at every corner |
| chain bandwidth, worst of T_1, T_32 and T_63 | at least 250 MHz (project row: 275) | 294.6 MHz (ss_hot) |
| chain gain | at least 15 | 16.8 (ff_hot) |
| SNDR at 61.0 MHz on the model, five mismatch samples at ss_hot | at least 33 dB | 34.6 dB |
| power at tt | at most 50 mW | 30.2 mW |

In the run of commit 3918490, `signoff/nesaf_sine.toml` met every row, sine_excess_agreement
included, and ended SIGNOFF FAIL only because `signoff/pending` still listed that row, which a
met row must not have; commit 3c2c162 took the row off the list. The details:

| Row | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| missing codes, bubbles, falls on the 128-cycle ramp | 0 each | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| latest TH change after CK (ns) | at most 1.5 | 0.46 | 0.61 | 0.87 | 0.44 |
| earliest TH change after CK (ns) | at least 0.2 | 0.35 | 0.48 | 0.47 | 0.28 |
| latest TH change after CLK at the core's pin (ns) | at most 1.8 | 0.67 | 0.89 | 1.14 | 0.63 |
| earliest TH change after CLK at the core's pin (ns) | at least 0.35 | 0.56 | 0.76 | 0.74 | 0.47 |
| Gray words from d_cosim on the ramp that differ from the count of ones | 0 | 0 | 0 | 0 | 0 |
| offset sigma, the offset bench's 30 samples (mV) | at most 4 | 2.80 | 2.86 | 2.62 | 2.97 |
| first stage part, sigma1 (mV) | 3.46 (stretch) | 2.21 | 2.20 | 2.20 | 2.22 |
| second stage part, sigma2 / A1 (mV) | 1.73 (stretch) | 1.37 | 1.45 | 1.14 | 1.59 |
| comparator part, sigma_c / (A1 A2) (mV) | 1.0 (stretch) | 0.54 | 0.59 | 0.39 | 0.67 |
| offset sigma to plan with, root sum (mV) | at most 4 | 3.17 | 3.21 | 3.05 | 3.30 |
| chain gain A1 A2, worst of T_1, T_32, T_63 | at least 15 | 21.9 | 19.3 | 30.5 | 16.8 |
| chain bandwidth (MHz) | at least 250, project row 275 | 351.6 | 294.6 | 317.6 | 400.2 |
| headroom of the first-stage tails, balanced and full scale (mV) | above 0 | 85, 82 | 77, 74 | 60, 57 | 103, 100 |
| headroom of the first-stage inputs, balanced and full scale (mV) | above 0 | 670, 220 | 544, 93 | 627, 153 | 721, 286 |
| headroom of the second-stage inputs (mV) | above 0 | 676 | 636 | 748 | 619 |
| headroom of the second-stage tails (mV) | above 0 | 293 | 193 | 193 | 382 |
| headroom of the second-stage loads (mV) | above 0 | 147 | 129 | 184 | 123 |
| ladder tap error at decisions 4 to 28 ns after a full-scale step (mV) | at most 3.9 | 0.23 | 0.22 | 0.21 | 0.29 |
| bias loops' phase margin, worse of the two (deg) | at least 60 | 82.1 | 83.2 | 78.3 | 85.9 |
| bias loops' start-up after a supply ramp (ns) | at most 3000 | 1641 | 1800 | 1870 | 1493 |
| comparator decisions at 0.5 to 100 mV overdrive | 0 wrong | 0 | 0 | 0 | 0 |
| CLK to CK, the clock driver's delay (ns) | | 0.215 | 0.277 | 0.267 | 0.182 |
| 60.5 MHz sine, loss against an ideal quantiser (dB) | at most 3 | 1.49 | -0.75 |  |  |
| 60.5 MHz sine, SNDR (dB) | at least 33 (stretch) | 36.8 | 38.2 |  |  |
| 60.5 MHz sine, SFDR (dB) | at least 45 (stretch) | 42.9 | 42.7 |  |  |

The model beside the transistors, and the specification's rows on the model:

| Row | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ramp, largest code difference, model against transistors | at most 1 | 1 | 1 | 1 | 1 |
| ramp, samples whose codes differ, outside 1 mV of a DC threshold | 0 | 0 | 0 | 0 | 0 |
| 60.5 MHz sine, largest code difference | at most 1 | 1 | 0 |  |  |
| 60.5 MHz sine, excess error against the ideal quantiser, transistors and model (LSB²) | | 0.031, 0.016 | -0.012, -0.012 |  |  |
| 60.5 MHz sine, the two excess errors apart (LSB²) | at most 0.02 | 0.016 | 0 |  |  |
| SNDR at 61.0 MHz on the model, five mismatch samples (dB) | at least 33 | | 35.67, 35.78, 35.68, 34.64, 34.95 | | |
| DNL on the model's thresholds, five samples (LSB) | at most 0.5 (stretch) | | 0.40, 0.45, 0.45, 0.53, 0.35 | | |
| SFDR at 61.0 MHz on the model, five samples (dB) | at least 45 (stretch) | | 42.3, 44.5, 45.0, 39.7, 40.0 | | |

The offset bench's 30 samples drew a first-stage part of 2.20 to 2.22 mV, below the drawn array's
own sigma1 of 2.77 to 2.81 mV on its 30 samples (`signoff/pre1_array.toml`); the row to plan with
puts the array's largest in place of that part and adds the other two in root sum. A full-scale
step that ends just before a decision leaves more than 3.9 mV on the taps at that decision.

The offset parts, DNL, SFDR and the transistor sine's SNDR and SFDR are stretch rows that gate
nothing. On the ramp the model and the transistors differ by one code at a few samples at every
corner, each within 1 mV of a threshold. The sine's loss is taken against an ideal quantiser fed
with the chain's own gain and delay at the input frequency, from the block runs (|H(jw)|, arg H
and t_s); over 64 samples it can come out below zero, as at ss_hot, where the transistors'
codes equal the model's at every sample. sine_excess_agreement, open after three recorded attempts
at 0.027 LSB² (tt) and 0.021 LSB² (ss_hot) with the schematic second stage, reads 0.016 and 0 with
the drawn one; which change moved it was not isolated. The latest TH change at ss_cold rose from
0.68 to 0.87 ns after CK (0.95 to 1.14 ns after CLK), inside both rows and the encoder's 1.8 ns.

Power at tt over the ramp, before (CI run of commit dedd2cb: 7 kohm first-stage loads, the second
stage a schematic without dummies) and after (this run: 6.5 kohm, the drawn second stage with its
two dummies):

| Block | Budget | before | after |
|---|---|---|---|
| first array, VDD1 | 16 mW | 16.6 mW (over) | 17.9 mW (over) |
| second stage, replica, dummies and bias, VDD2 | 6 mW | 9.97 mW (over) | 10.9 mW (over) |
| comparators and clock, VDDD | 2 mW | 1.12 mW | 1.14 mW |
| ladder, from VRT and VRB | 1 mW | 0.042 mW | 0.042 mW |
| all | 50 mW | 27.9 mW | 30.2 mW |

The first array and the second stage both draw their current from the V/R loop, which carries
V_D1 / R1 a tail. It rose by 14 % when the loads went from 8 to 7 kohm for the chain's bandwidth
with the drawn array, and by 8 % more at 6.5 kohm with the O exits drawn. The two dummy second
stages draw about 0.3 mW of the VDD2 figure. VDDD carries the comparators, the clock driver and
the encoder's 63 input buffers, which the ramp loads TH with. The comparator takes 170 fJ a
decision at tt. Every row not met, and every part not built, is in `signoff/pending`, which CI
prints.

The logic, from the same run:

| Row | Limit | Result |
|---|---|---|
| encoder bench: wrong Gray words of 510 (ramp, single bubbles, CLK falls through x) | 0 | 0 |
| encoder bench: unknown output bits after reset | 0 | 0 |
| d_cosim deck: wrong words of 72 known TH words | 0 | 0 |
| double bubbles left wrong, of 119 (listed, no row) | | 89 |
| routed encoder: DRC and antenna violations | 0 | 0 |
| worst setup slack, slow, cold and fast views, 5 % derate (ns) | at least 0 | 0.063 (cold, D output) |
| worst hold slack (ns) | at least 0 | 0.282 (fast) |
| cells and area (um²) | | 524, 4942 |
| routed netlist: wrong Gray words and unknown bits, kit cell models | 0 each | 0, 0 |
| TH ports not loaded by the decks' buffer | 0 | 0 |

On the routed netlist two of the six x-edge words came out wrong and ten bits unknown, because the
kit's flip-flop models go to x on a clock through x; the RTL gets all six right.

## Cells and supplies

| Cell | Source | Contents | Supply |
|---|---|---|---|
| `nesaf_ladder` | xschem | 70 res_high_po units of about 101 ohm, MIM capacitors at VRB, the centre tap and VRT, and one between each pair of taps t(j) and t(-j) | VRT, VRB |
| `nesaf_pre1` | xschem | one slice: two 8/0.23 nfet pairs with crossed drains, each device as two 4/0.23 fingers, two 20/0.5 tails as two fingers each, two 6.5 kohm res_high_po loads, averaging resistors | VDD1 |
| `nesaf_pre1_array` | SPICE and Magic layout | 71 slices (four dummies at each end), ends of the averaging line cross-connected, each path's outputs leaving on metal3 at the top edge; drawn by `layout/nesaf_pre1_array.tcl`, and every bench simulates its extracted netlist | VDD1 |
| `nesaf_pre2` | xschem and Magic layout | 5.5/0.33 nfet pair, low-Vt pfet loads on PB2 and 14.4 kohm res_high_po loads (two 0.69 um strips a side); a 12 um pitch cell drawn by `layout/nesaf_pre2.tcl`, extracted in every bench; 66 instances in the core (63 paths, the replica, two dummies) | VDD2 |
| `nesaf_cmbias` | xschem | the OTA that drives PB2 so that the replica second stage's output RO meets VCM2, with a low-Vt 8/4 mirror | VDD2 |
| `nesaf_bias` | xschem | IBIAS diode, V/R loop (I_tail R1 held at a fixed fraction of VRB, a 1.5 kohm zero on its capacitor), mirror lines, reference drops | VDD1, VDD2 |
| `nesaf_comp` | xschem | double-tail comparator, 3/0.15 input pair, SR output latch, and an estimate of its own input wiring (4 fF on each input) until it is drawn | VDDD |
| `nesaf_clkdrv` | xschem | tapered inverters, CLK to CK and CKB | VDDD |
| `nesaf_pre2_array` | SPICE and Magic layout | the second stage's row: the replica, a dummy, the 63 paths and a dummy, path k above slice k + 4 of the first array; drawn by `layout/nesaf_pre2_array.tcl` and judged in its own configuration | VDD2 |
| `nesaf_core` | SPICE | all of the above, the second stage as 66 instances of its pitch cell | |

The leaf cells are drawn by hand in xschem as their circuits. `scripts/chain_cells.py` is the
sizing calculation of the first and second stages, the replica and the bias cell: it prints every
size, each schematic names the values that it takes from there, and `tests/test_chain_cells.py`
checks every drawn device against it. When the generated schematics of commit dedd2cb were redrawn,
each cell's netlist before and after was compared with
`netgen -batch lvs "before/CELL.spice CELL" "after/CELL.spice CELL" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl`,
which printed "Circuits match uniquely." for all five: nesaf_pre2 (9 devices, 9 nets as Netgen
counts them after merging parallel and series devices), nesaf_cmbias (12, 12), nesaf_bias (20,
16), nesaf_pre1 (10, 13) and nesaf_ladder (107, 72). The kit's Netgen setup compares W, L and m
within 1 % and ignores nf and mult, so the device lines of the two netlists were also compared as
text after sorting, and they are identical. The drawn array's GDS is unchanged (the same md5 with
Magic's date fields masked).

`nesaf_comp` and `nesaf_clkdrv` were the last two cells drawn as grids of devices joined by
labels. Redrawn as circuits (the comparator's input pair and clocked tail, its second tail and
latch, the SR latch and output inverters from left to right, and the clock driver's two tapered
chains), their netlists were compared with their commit 179404a netlists in the same way. Netgen
printed "Circuits match uniquely." and "Cell pin lists are equivalent." for both: nesaf_comp (25
devices, 18 nets) and nesaf_clkdrv (16 devices, 10 nets). The sorted device lines are identical.
Only after that comparison did the comparator gain its estimated input wiring (C2 and C3 below).

The core's ports are `VDD1 VDD2 VDDD VSS VINP VINN VRT VRB CLK IBIAS TH1 ... TH63`. VRT and VRB
are 1.47344 V and 0.92656 V, IBIAS is 100 uA into the core, and CLK is 125 MHz with a 50 % duty
cycle. The comparators reset while CLK is low and decide on its rising edge.

## The model

`model/nesaf_model.sv` is a real-number model of the converter as the transistors build it, for
the chip's own simulations and for the records too long for ngspice (the 4096-sample SNDR, DNL and
SFDR). Its ports are real `VINP` and `VINN`, `CLK`, `TH[63:1]` and a real `VCHAIN` (the chain's
output, a1 a2 y). The chain is two real poles with unity gain at DC, and path k decides at
t_r + t_s - tau_k after each rising CLK edge t_r:

```
y(t)  = H(s) (VINP - VINN),   H(s) = 1 / ((1 + s / 2 pi f1) (1 + s / 2 pi f2))
T_k   = t_dc_k + off_c_k / gain_k + dyn_k(dir) dy/dt      (dir: the sign of dy/dt)
TH_k  = 1 if y(t_r + t_s - tau_k) > T_k, else 0, changing at t_r + t_q
```

The poles are integrated in closed form between events (input changes, clock edges and the 63
decision instants) with the input held over each interval, so the model has no time step of its
own and gives the same codes in Icarus and in Verilator (`tests/test_model.py` runs both). It reads
its parameters at time zero from the file named by `+params=FILE`, one `name value` a line, and
stops with `$fatal` on a missing, repeated, unknown or unparsed name.

`scripts/block_runs.py` makes every run that the model reads, at the bench's own corner and mismatch
sample, and writes `model.params` and `block_runs.log` (each run with its time and peak memory) into
the run's folder. It reads the cells from signoff's netlist, so the first array is the extracted one.

| Run | Circuit | Gives |
|---|---|---|
| `chain_dc_ac` | ladder, bias, first array, 63 second stages loaded by comparator input stages in reset; DC sweep of the input in 4 mV steps, then `.op` and `.ac` at T_1, T_32 and T_63 | t_dc_k and gain_k (each path's second-stage zero crossing and slope), a1, a2, f1 and f2 (fitted to path 32's response up to 3 GHz), tau_k (phase at 61 MHz of paths 1 and 63 against 32, a parabola over k) |
| `chain_sine` | the same chain under a 60.5 MHz sine a little over full scale | dyn_k(rise), dyn_k(fall): each crossing's threshold shift against the static one, less what H(s) and tau_k give, per unit slope |
| `comp_offset` | 63 comparators on one clock driver, a slow differential staircase of 3 mV a cycle through 15 kohm | off_c_k |
| `comp_aperture` | the same, fed from 50 ohm by segments at the Nyquist slope that cross zero 20 ps (coarse) and 2 ps (fine) later each cycle, rising and falling in turn | t_s (the flip, averaged over both directions so that each comparator's offset cancels), t_q |

On a slow ramp the dynamic term vanishes and the model decides on the static thresholds and
the comparators' offsets. Near Nyquist it shows the threshold that the transistors show. The
committed `tests/cases/model_tt.params` comes from the script at tt without mismatch and serves
`make model` and the benches that have no corner.

## The logic

`rtl/nesaf_encoder.sv` turns the comparators' thermometer word into a 6-bit Gray code on
sky130_fd_sc_hd. TH[63:1] is taken on the falling CLK edge, half a period after the comparators
decide. Three-input majority over each bit and its two neighbours, with TH_0 = 1 and TH_64 = 0,
removes a single bubble, and the one edge left in the corrected word gives the code. Its Gray word
is held on the rising edge and appears on D at the next falling edge, so D shows the decision of
rising edge n from 12 ns to 20 ns after that edge (1.5 to 2.5 periods).

| Port | Direction | Description |
|---|---|---|
| `clk` | in | CLK, the core's own clock pin |
| `rst_n` | in | asynchronous reset, active low; D reads 000000 while it is asserted |
| `th[63:1]` | in | TH1 to TH63 from the core |
| `d[5:0]` | out | Gray code of the corrected count of ones, d[5] the most significant bit |

Two bubbles side by side are not corrected by a three-input vote. The encoder bench forces 119
such words and prints how many come out wrong (double_bubble_errors, 89), and no row gates on it.
The ramp sees no bubble at any corner.

`model/nesaf_adc.sv` joins the model and the encoder into the view that a chip's simulation
instantiates: real `VINP` and `VINN`, `CLK`, `rst_n` in, `D[5:0]` out. `make model` prints its D
words on the ramp and the sine.

| Bench | What it runs | Figures |
|---|---|---|
| `encoder` | `model/nesaf_adc_tb.sv` in Icarus around `nesaf_adc` with `tests/cases/model_tt.params`: a 256-cycle ramp over all 64 codes, one bubble forced at each of 62 positions four times, six CLK falls through 45 ps of x, and a reset check, each against Gray words written from the equations; then `benches/encoder_cosim.sp`, 72 known TH words through the d_cosim wrapper | failures, reset_unknowns, cosim_failures, double_bubble_errors |
| `ramp` | the encoder's RTL on the transistors' CLK, rst_n and TH through ngspice's d_cosim with Icarus (`rtl/nesaf_encoder_cosim.sv`, no port wider than 32 bits, every bridge at vddd/2 with 1 ps delays), in a second ngspice run that replays the waveforms saved by the transistor run; each of the 128 words is read two periods after its rising CLK edge | encoder_errors, th_early_clk_ns, th_late_clk_ns |
| `flow` | `flow/run_flow.py`: the stock OpenROAD flow on sky130hd with `flow/config.mk` and `flow/nesaf_encoder.sdc`, timed at the slow (ss, 100 C, 1.60 V), cold (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) views with a 5 % derate, then the encoder bench's ramp, bubble and reset cases on the routed 6_final.v with the kit's functional cell models | violations, setup_slack_ns, hold_slack_ns, cells, area_um2, gate_failures, gate_unknowns, th_load_mismatches |

The constraints take CLK at 125 MHz and TH as launched by its rising edge, at most 1.8 ns and at
least 0.35 ns after it, the window that the ramp's rows hold the transistors to. D is taken by the
chip's logic on the rising edge with 2 ns of output delay. The kit's slow views are at 1.60 V,
below the core's 1.7 V, and at that supply the cold one is slower than the hot one on the D
outputs, so the flow repairs and times both. The flow puts one `sky130_fd_sc_hd__clkdlybuf4s15_1`
on every TH port, and the ramp, sine and tap decks load TH with that cell (`benches/th_load.spice`),
which the flow bench checks on its routed netlist (th_load_mismatches). The encoder draws nothing
from the core beyond these buffers, so the ramp replays its saved waveforms into d_cosim after the
transistor run: inside the transistor run, d_cosim added about half as many time steps again
(`doc/failures.md`).
On the routed netlist the kit's flip-flop models go to x on a clock that passes through x, so the
six x-edge words are printed apart there (gate_x_edge_failures) and gate nothing.

## First array layout

`layout/nesaf_pre1_array.tcl` draws `nesaf_pre1_array` in Magic from the PDK's own device
generators. Each slice is one cell, placed 71 times as xs0 to xs70 at a 12 um pitch. A slice holds
its eight input fingers (4/0.23) in two rows, upper M1 M2 M3 M4 and lower M2 M1 M4 M3, so each
pair is cross-coupled about its own centre. Each input row's gate tracks run INP, REFA, REFB, INN.
A tap is REFA in one slice and REFB in its mirror slice, so it lies beside VINP in one and beside
VINN in the other, and a differential input step puts no common charge into the string. The four
tail fingers (10/0.5) sit below in the order M5 M6 M6 M5, and every row ends in a dummy finger
tied to VSS. Loads and averaging resistors are
res_high_po strips between dummy strips, the averaging strip of each slice running to its
neighbour's output node. Substrate taps run under VSS rails below the tails, between the input
rows and under the resistors. A channel under the slices joins each tap T_j to its two slices
(j and 70 - j), one metal2 track a tap, and the two cross-connected termination strips sit left
of xs0. VDD1 runs in a 4 um band on metal2 to metal5 over the loads, and VSS in an 8.75 um band
on metal4 and metal5 over the tails, strapped to the tap rail below them. Both bands are
labelled on metal5 at the array's centre, where the core joins them, so neither carries more than
half of the array's 10 mA for half of its 862 um. Each of the 63 paths' output risers continues
up on metal3, through a 0.4 um gap in the VDD1 band's metal3, to the array's top edge, where the
second stage's row takes it: 34 um for OUTP and 31 um for OUTN, the same exit for every path.
The dummy slices' risers stop at their output nodes, because the replica and the dummy second
stages above them take their inputs from VOC1. `make pictures` draws the two pictures below.
Sizes are read from `scripts/chain_cells.py`, the chain's sizing calculation. The slice's
schematic draws one device a finger, so the schematic and the extracted array carry the same
mismatch draws.

![First preamplifier array](doc/pre1_array.png)

![One slice: tails, input rows, averaging and load strips](doc/pre1_slice.png)

`signoff/pre1_array.toml` (kind analog) judges the drawn array on its own. Figures from the
extracted layout with 6.5 kohm loads and the O exits, `signoff run -j 1 signoff/pre1_array.toml`
of this tree before its commit, which ended SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC, the PDK's KLayout deck and Magic's full rules | no violation |
| LVS | 1138 devices and 202 ports match |
| area (um²) | 102,050 |
| wiring of the whole array (fF) | 9419 |
| first-stage offset sigma1 of path 32, 30 samples (mV), at most 3.46 | 2.77 to 2.81 over the four corners |
| layout fault (one tail finger on the wrong pair) | caught by LVS |

Each output node carries 18.9 fF (OUTP) and 17.8 fF (OUTN) of extracted wiring, against 14.6 and
13.6 fF before the exits. The row draws the same 30 seeds at every corner, which is why its four
values lie so close; a new geometry reorders the extracted devices and with them the draws, so
the 7 kohm array read 3.07 to 3.10 mV on the same seeds. The same bench with 8 kohm loads and
10/0.5 tails (commit f70e459) read 1.93 mV on these seeds and 2.58 mV on a second set
(`--seed 2`). The offset bench of `signoff/nesaf.toml` reads the same extracted array inside the
whole core on other draws, and its first-stage part lies lower (Results). The two benches' samples
cannot be paired, because ngspice hands out the mismatch draws in netlist order, which differs
between their netlists.

`signoff/pre1_rails.toml` (kind analog) extracts the same layout with wiring resistance and runs
the `rails` bench, an operating point of the array with the ladder and the bias cell at
mid-scale. Each path's output common mode is VDD1 at its slice less its load's drop, which follows
the tail current, and the tails lose about 1 % of their current for each millivolt that VSS rises
under them. Row rails_cm_spread holds the spread of the 63 output common modes to 10 mV; the CI run of commit
8706124 (SIGNOFF PASS on this configuration) read 5.09 mV at tt, 3.77 at ss_hot, 5.85 at ss_cold
and 4.77 at ff_hot. Fed
from one end and without metal5, the bands had moved path 32's common mode by 78 mV (see
`doc/failures.md`).

The tail nodes of every slice are labelled in the top cell (xs35.sa, xs35.sb), so a bench that
instantiates the array itself can probe v(xpre1.xs35.sa) on the extracted netlist. signoff does
not resolve such a probe through a SPICE level (v(xcore.xpre1.xs35.sa) inside `nesaf_core`), so
the chain bench instantiates the chain's blocks itself.

## Second stage layout

`layout/nesaf_pre2.tcl` draws `nesaf_pre2` as a pitch cell 12 um wide and 25.05 um tall from the
PDK's device generators, so that copies abut into a row above the first array, path k above its
slice. The inputs arrive from the first array's exits on metal3 at the cell's bottom edge (INP at
3.65 um, INN at 6.05 um) and climb in channels between the load strips to the pair at the top.
The pair is one row of gates on a common diffusion (dummy, M1, M1, M2, M2, dummy), each device as
two 2.75/0.33 fingers around its drain, with the 7.5/0.5 tail across the cell and the 2/1 low-Vt
pfet loads at its edges in wells that merge with the neighbours'. The outputs leave on metal3 at
the top edge (OUTN at 2.50 um, OUTP at 8.50 um), a few micrometres from the pair, because the
chain's bandwidth is two to four times as sensitive to the outputs' capacitance as to the inputs'.
Each 14.4 kohm load is two 0.69 um res_high_po strips in series: the kit's model puts a quarter
of the body capacitance of 1.41 um strips on the output, at about 0.5 mV more input-referred
offset (`scripts/budget.py`). VSS runs on metal4 and metal5 and VDD2 on metal5 from edge to
edge, PB2 and NB2 on metal2, and S is labelled for the chain bench's headroom probes. Extracted,
each input carries 3.9 fF of wiring and each output 3.9 to 4.1 fF.

`layout/nesaf_pre2_array.tcl` places 66 copies in one row at the first array's pitch: the
replica above slice 3, a dummy above slice 4, the 63 paths above slices 5 to 67 and a dummy above
slice 68 (counting slices from 1). The replica's inputs and the low dummy's are joined to VOC1 at
the left end, the high dummy's at the right end (two pieces of one port, which the core joins),
and the replica's outputs to RO. The bands are labelled at the row's centre, where the core will
feed them. `nesaf_core` instantiates the same 66 cells, so the dummies' current is in the ramp's
VDD2 power.

![Second-stage pitch cell: loads and input channels below, pair, tail and pfet loads above](doc/pre2_cell.png)

![The second-stage row's left end: the replica, the low dummy and paths 1 to 4](doc/pre2_row_end.png)

`signoff/pre2_array.toml` (kind analog) extracts the row with its wiring resistance and runs the
`pre2_cm` bench, an operating point of the row with the bias cell and the common-mode amplifier,
every path's inputs on VOC1. The second stage's output common mode is the comparator's input
common mode, and the replica at the row's left end sets it for every path, so row pre2_cm_spread
holds the larger of the 63 common modes' spread and their largest distance from the replica's
to 10 mV. Figures from `signoff run -j 1 signoff/pre2_array.toml` of this tree before its commit,
which ended SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC, the PDK's KLayout deck and Magic's full rules | no violation |
| LVS | 594 devices and 258 ports match |
| area (um²) | 19,846 |
| wiring of the whole row (fF), with 17,678 resistors | 1923 |
| pre2_cm_spread (mV), at most 10 | 2.65 (tt), 2.07 (ss_hot), 3.17 (ss_cold), 2.36 (ff_hot) |
| layout fault (the replica's OUTP left off RO) | caught by LVS |

## Building and testing

The project needs the `signoff` command, the project's sign-off, installed on this machine with
ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` and the sky130A PDK under `$PDK_ROOT`. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells into `build/netlist`, draws the first array and runs the typical ramp with the model beside the transistors (about 23 minutes on an idle machine), printing its figures; it exits 0 when the converter does its job |
| `make model` | the model with the encoder, on its ramp and its 60.5 MHz sine at typical from the committed `tests/cases/model_tt.params`, printing codes, D words, SNDR and SFDR in seconds: the quick look to take first |
| `make layout` | draws the first preamplifier array, the second stage's pitch cell and its row with Magic into `build/layout/` |
| `make test` | builds the netlists and the layout, runs the pytest tests, then `signoff run` on every configuration in `signoff/`: `signoff/nesaf.toml` six runs at a time, beside it `signoff/nesaf_sine.toml` and then the configurations of the first array and of the second stage's row, each one run at a time (about 18 GiB at most, see the Makefile) |
| `make pictures` | draws the layout pictures in `doc/` from the GDS |
| `python3 scripts/datasheet_plots.py --commit HASH --build build/signoff` | after `make test` of commit HASH, draws the datasheet's plots and their captions into `doc/plots`; it stops on a missing, partial or stale result |
| `make -j4 crossings` | each block's shortest bench at the crossing corners of `crossings/crossings.toml`, outside CI, one make target a run (68 runs, about an hour at four at a time) |
| `.ci/run` | installs what the tests use, runs `make test` and prints `signoff/pending` |

`signoff/nesaf.limits.toml` is the locked specification and is never edited here.
`signoff/nesaf.toml` includes it and adds the cells, the benches and the project's own rows.
`signoff/nesaf_sine.toml` holds the transistor sine and its rows, so that its runs need not wait
behind every locked row.

## Run times and memory

Each bench's time for one run in the CI run of commit 3918490 (`.ci/run` in a fresh clone with an
empty HOME, 8 cores), read from the times of each run's files, and the peak memory of its largest
process. The ramp, sine and sndr benches log the peak of each program that they start; for the
others it was read with GNU `time -v` around one `signoff sim` at tt of the same tree (offset
with two samples), and the flow's and the encoder's are those of commit dedd2cb, whose logic is
unchanged.

| Bench | Minutes a run | CPU minutes in CI | Peak memory (MiB) |
|---|---|---|---|
| ramp (block runs, model, transistors, encoder replay) | 20.6 to 20.8 (3.4 to 3.7, 0.05, 16.9 to 17.1, 0.05) | 82.6 | 2962 |
| offset, one sample | 0.4 to 0.9 | 53.8 | 1115 |
| sine (block runs, model, transistors) | 14.6 to 14.7 (3.3 to 3.4, 0.03, 11.2 to 11.3) | 29.2 | 2947 |
| sndr, one sample (block runs, model) | 4.6 to 4.8 (3.3 to 3.5, 1.3) | 23.6 | 1750 |
| tap | 3.2 to 3.4 | 13.3 | 2938 |
| comp | 2.0 to 2.1 | 8.0 | 1232 |
| replica | 1.2 to 1.6 | 5.7 | 1414 |
| chain | 0.8 to 0.9 | 3.3 | 1774 |
| flow (ORFS on two cores, three timing sessions, gate-level bench) | 1.8 | 3.6 | 681 |
| encoder | 0.05 | 0.05 | 102 |
| `signoff/pre2_array.toml`, the whole configuration | 1.4 | 1.4 | 524 |

The drawn second stage and its extraction cost the ramp about a fifth: `signoff sim
signoff/nesaf.toml ramp --corner tt` on this host, beside other runs, took 19.9 minutes (block runs
3.1, transistors 16.2) at peak 2754 MiB on commit 179404a, and 24.0 minutes (3.9 and 19.5) at peak
2962 MiB on this tree with the second stage drawn. In the two CI runs, with six runs at a time,
the ramps took 24.5 to 24.8 minutes (commit dedd2cb) and 20.6 to 20.8 (commit 3918490), so the
host's own variation, about a fifth, is as large as the cost. The block runs grew from 1553 to
1750 MiB.

The whole CI run of commit 3918490 took 36.5 minutes (2190 s by the shell's clock). Its parts: about
a minute for the installs, the netlists, the layouts and the pytest tests, then 35.5 minutes of
`signoff run signoff/nesaf.toml` at six runs at a time (33.4 for its rows, 2.4 for the three
faults, which rerun chain_gain and chain_bw at every corner and the encoder bench). Beside it
`signoff/nesaf_sine.toml` ran its two sines one after the other and ended 30.3 minutes in, and the
drawn arrays' configurations ran one run at a time and ended 11.9 (`signoff/pre1_array.toml`),
16.9 (`signoff/pre1_rails.toml`) and 18.3 minutes in (`signoff/pre2_array.toml`). In the main run
the four ramps started beside two offset samples and ended about 22 minutes in, and the last
offset, the taps, sndr, flow and comparator runs followed. Memory was sampled every 15 s with
`free` only from 20 minutes in, where it read at most 18,247 MiB of 24,101; the largest use
before that, with the four ramps, a sine, two offset samples and an array run in memory, was not
sampled. The earlier runs' peaks were 18,271 MiB (commit dedd2cb) and 18,277 MiB (commit 62d6277)
with the same runs in memory; each whole-core run now holds about 0.2 GiB more, about 1 GiB more
for the four ramps and the sine together.

`.ci/run` of commit 3c2c162, which differs from commit 3918490 in documents and the pending list
only, passed in 47.7 minutes (2859 s) with every configuration SIGNOFF PASS and the same figures
to six digits. Its ramps took 24.1 to 24.6 minutes (block runs 4.1 to 4.5, transistors 19.6 to
20.4) against 20.6 to 20.8 in the run before, the host's own variation again, and the sines 17.4
and 19.1. Memory, sampled every 15 s with `free` from the start, peaked at 19,352 MiB of 24,101,
18.5 minutes in, with the four ramps, a sine and two offset samples in memory; no run was killed.
That leaves 2.3 minutes under the 50 that CI may take here, so the comparator row and the
power-down benches must each be costed against it before they are built.

`.ci/run` of commit 2c2ab0b, which changes documents only, passed in 57.0 minutes (3417 s) with
every configuration SIGNOFF PASS, over the 50 minutes. Each bench of `signoff/nesaf.toml` and
`signoff/nesaf_sine.toml` took 1.4 to 2 times as long as in the run of commit 3918490 with the same
netlists (ramps 28.9 to 29.6 minutes, sines 21.2 and 22.3, taps 6.5 to 6.8, comparator runs 4.0
to 4.4); `signoff/pre2_array.toml` took the same 1.4 minutes. Its offset sigmas and their parts,
chain bandwidths and tap errors equal those above. Memory, sampled every 15 s with `free`, peaked
at 19,362 MiB; no run was killed.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells with their symbols |
| `spice/` | `nesaf_pre1_array.spice`, `nesaf_pre2_array.spice` (the second stage's row, for its LVS) and `nesaf_core.spice` |
| `layout/` | the Magic scripts that draw from the PDK's device generators: `nesaf_pre1_array.tcl` (the first preamplifier array), `nesaf_pre2.tcl` (the second stage's pitch cell), `nesaf_pre2_array.tcl` (its row), and `drawing.tcl`, the drawing procedures that they share |
| `benches/` | ngspice decks: ramp, sine, offset, chain, tap, replica, the comparator's own bench, `pre1_offset` and `rails` for the first array alone (with their shared `pre1_fixture.spice`), and in `benches/model/` the block runs that give the model its parameters |
| `model/` | `nesaf_model.sv`, the real-number model, `nesaf_adc.sv`, the model with the encoder, and their testbenches |
| `rtl/` | `nesaf_encoder.sv`, the thermometer-to-Gray encoder, and `nesaf_encoder_cosim.sv`, its wrapper for d_cosim |
| `flow/` | the encoder's ORFS configuration, constraints, timing script and `run_flow.py`, the flow bench |
| `scripts/` | the command benches (`command_bench.py`: ramp, sine and sndr; `encoder_bench.py`), the block runs (`block_runs.py`), the model's runner (`model_run.py`, Icarus or Verilator) and quick look (`model_look.py`), measurement code (ramp, sine and offset post-processing), the offset budget, the sizing calculation and netlist generators, the datasheet's plots (`datasheet_plots.py`), the layout picture (`layout_png.py`) |
| `crossings/` | `crossings.toml`, the configuration of `make crossings` |
| `tests/` | pytest tests of the scripts; inputs in `tests/cases`, planted faults in `tests/faults` |
| `doc/` | `datasheet.md` with its plots in `doc/plots` (drawn by `scripts/datasheet_plots.py` from one CI run's results), `design_review.rst`, `failures.md`, `crossings.md`, pictures of the first array's layout |

Generated files say so in their first line and name their generator: `scripts/gen_core.py` writes
`spice/nesaf_core.spice`, `spice/nesaf_pre2_array.spice`, `benches/th_load.spice` and `benches/core_nodeset.spice`, and
`scripts/chain_cells.py` writes `spice/nesaf_pre1_array.spice`. The schematics are drawn by hand:
`scripts/chain_cells.py` computes and prints the sizes of the first and second stages, the
replica and the bias cell, and each schematic names the values that it takes from there.
