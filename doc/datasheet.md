# nesaf datasheet

nesaf is a 6-bit, 125 MS/s flash ADC core on SKY130 for the baseband of a WLAN receiver, with a
thermometer-to-Gray encoder on sky130_fd_sc_hd. A single res_high_po ladder gives both polarities
of every threshold, two averaged preamplifier stages amplify each threshold crossing, and 63
double-tail comparators decide on the rising clock edge. The first stage's tail current is held by
a V/R loop and the second stage's output common mode by replica bias, so gain and headroom hold
over process, supply and temperature. The untrimmed comparator-path offset sigma to plan with is
3.3 mV at worst (4 mV allowed; see the offset budget), with no missing codes at any corner.

Unless a figure says otherwise, it comes from the CI run of commit 3c2c162 (`.ci/run` in a fresh
clone with an empty HOME). In every transistor figure the first preamplifier array and the second
stage are extracted from their layouts and every other block is its schematic, with junction
areas and estimated wire loads. Figures marked "model" come from the real-number model with parameters from block runs of
the same cells at the same corner and sample.

## Block diagram

```
  VINP, VINN
      |
      v
  +--------------+  O1..O63  +------------+  Q1..Q63  +----------------+  TH1..TH63  +---------------+
  | nesaf_pre1   |---------->| nesaf_pre2 |---------->| nesaf_comp x63 |------------>| nesaf_encoder |--> D[5:0]
  | 71 slices,   |           | 63 stages  |           | double-tail,   |             | majority,     |    Gray
  | averaged     |           |            |           | SR latch       |             | one-hot, Gray |
  +--------------+           +------------+           +----------------+             +---------------+
     ^ taps     ^ NB1           ^ PB2, NB2                    ^ CK, CKB                   ^ CLK, rst_n
  +-------------+ +------------+ +--------------+        +--------------+
  | nesaf_ladder| | nesaf_bias | | nesaf_cmbias |        | nesaf_clkdrv |<-- CLK
  +-------------+ +------------+ +--------------+        +--------------+
     ^ VRT ^ VRB     ^ IBIAS
```

## Ports

The analog core (`nesaf_core`) and the encoder (`nesaf_encoder`) are separate blocks, joined by
TH[63:1].

| Port | Direction | Level | Load or drive |
|---|---|---|---|
| VDD1 | supply | 1.8 V (1.7 to 1.9 V) | first array, 17.9 mW at tt |
| VDD2 | supply | 1.8 V (1.7 to 1.9 V) | second stages, replica, dummies and bias, 10.9 mW at tt |
| VDDD | supply | 1.8 V (1.7 to 1.9 V) | comparators, clock driver and the encoder's input buffers, 1.14 mW at tt |
| VSS | ground | 0 V | |
| VINP, VINN | in | 1.2 V common mode, 1.0 V p-p differential full scale | the gates of the input devices of 71 slices (8/0.23 each), no track-and-hold |
| VRT, VRB | in | 1.47344 V and 0.92656 V | the ladder, about 7 kohm, 0.042 mW; driven from 50 ohm in every bench |
| IBIAS | in | 100 uA into the core | the bias cell's diode |
| CLK | in | 0 to VDDD, 125 MHz, 50 % duty cycle, 100 ps edges | the clock driver; comparators reset while CLK is low and decide on its rising edge |
| TH1 to TH63 | out | 0 to VDDD | each loaded by one sky130_fd_sc_hd__clkdlybuf4s15_1 of the routed encoder |
| clk | in (encoder) | CLK of the core | clock tree of the routed encoder |
| rst_n | in (encoder) | asynchronous reset, active low | one buffer |
| D[5:0] | out (encoder) | Gray code, D[5] the most significant bit | timed into 0.02 pF with 2 ns of output delay |

Comparator k trips at (k - 32) LSB, one LSB being 15.625 mV. The code is the number of ones in
TH[63:1], and D is its Gray code after bubble correction.

## Operating conditions

| Corner | Process | Supplies | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_hot | slow | 1.7 V | 85 C | high |
| ss_cold | slow | 1.7 V | -40 C | high |
| ff_hot | fast | 1.9 V | 85 C | low |

The offset and the model's SNDR are judged with the PDK's mismatch models on fixed seeds (30 and 5
samples). The crossing corners of `crossings/crossings.toml` (ss and ff with the passives both
ways, sf, fs, both temperature ends, 1.7 V) are run outside CI by `make crossings` and reported in
`doc/crossings.md`.

## Results

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | View |
|---|---|---|---|---|---|---|
| missing codes, bubbles, falls on the 128-cycle ramp | 0 each | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | transistors |
| offset sigma, the offset bench's 30 samples (mV) | at most 4 | 2.80 | 2.86 | 2.62 | 2.97 | transistors |
| offset sigma to plan with, from the offset budget (mV) | at most 4 | 3.17 | 3.21 | 3.05 | 3.30 | transistors |
| chain gain A1 A2, worst of T_1, T_32, T_63 | at least 15 | 21.9 | 19.3 | 30.5 | 16.8 | transistors |
| chain bandwidth (MHz) | at least 250, project row 275 | 352 | 295 | 318 | 400 | transistors |
| ladder tap error at decisions 4 to 28 ns after a full-scale step (mV) | at most 3.9 | 0.23 | 0.22 | 0.21 | 0.29 | transistors |
| bias loops' phase margin, worse of the two (deg) | at least 60 | 82.1 | 83.2 | 78.3 | 85.9 | transistors |
| bias loops' start-up after a supply ramp (ns) | at most 3000 | 1641 | 1800 | 1870 | 1493 | transistors |
| comparator decisions at 0.5 to 100 mV overdrive | 0 wrong | 0 | 0 | 0 | 0 | schematic comparator |
| latest and earliest TH change after CLK (ns) | at most 1.8, at least 0.35 | 0.67, 0.56 | 0.89, 0.76 | 1.14, 0.74 | 0.63, 0.47 | transistors |
| Gray words from the encoder on the ramp, wrong | 0 | 0 | 0 | 0 | 0 | transistors and RTL |
| 60.5 MHz sine, loss against an ideal quantiser (dB) | at most 3 | 1.49 | -0.75 | | | transistors |
| 60.5 MHz sine, SNDR and SFDR, 64 samples (dB) | at least 33 and 45 (stretch) | 36.8, 42.9 | 38.2, 42.7 | | | transistors |
| 61.0 MHz sine, SNDR over 4096 samples, five mismatch samples (dB) | at least 33 | | 34.6 to 35.8 | | | model |
| DNL of the thresholds, five samples (LSB) | at most 0.5 (stretch) | | 0.35 to 0.53 | | | model |
| SFDR at 61.0 MHz, five samples (dB) | at least 45 (stretch) | | 39.7 to 45.0 | | | model |
| power (mW) | at most 50 | 30.2 | | | | transistors |

A full-scale step that ends just before a decision leaves more than 3.9 mV on the taps at that
decision.

The converter's Nyquist SNDR is the model's 4096-sample figure: 34.6 to 35.8 dB at ss_hot over
five mismatch samples (sndr bench). A 64-sample transistor sine is a noisy figure, because a few
codes that flip near their thresholds move it by a decibel. With the second stage still a
schematic (7 kohm first-stage loads, netlists equal to those of commit dedd2cb), the same
transistor sine moved half a sample-phase step (2.8 degrees, 129 ps at 60.5 MHz) from the
project's own phase of 17 degrees read as follows (`signoff sim signoff/nesaf_sine.toml sine
--corner tt,ss_hot --at phase=19.8125`):

| 60.5 MHz sine on transistors, 64 samples | tt, 17 degrees | tt, 19.8 degrees | ss_hot, 17 degrees | ss_hot, 19.8 degrees |
|---|---|---|---|---|
| SNDR (dB) | 36.9 | 37.1 | 34.4 | 37.2 |
| SFDR (dB) | 42.6 | 43.0 | 39.3 | 41.3 |
| loss against an ideal quantiser (dB) | 2.61 | 0.89 | 2.59 | 0.77 |
| excess errors of model and transistors apart (LSB²) | 0.027 | 0.012 | 0.021 | 0.010 |

The 2.8 dB that ss_hot gains from the phase alone shows how far 64 samples can spread, which is why
the 4096-sample model stands for the converter. The rows are judged at the project's own phase.

![Ramp transfer and DNL](plots/ramp_transfer.png)

![Spectrum near Nyquist](plots/spectrum.png)

The captions of every plot, with the runs that drew them, are in [plots/captions.md](plots/captions.md).

## Power

| Block | Supply | Budget | tt, before | tt |
|---|---|---|---|---|
| first array | VDD1 | 16 mW | 16.6 mW | 17.9 mW (over, stretch) |
| second stage, replica, dummies and bias | VDD2 | 6 mW | 9.97 mW | 10.9 mW (over, stretch) |
| comparators, clock driver, encoder input buffers | VDDD | 2 mW | 1.12 mW | 1.14 mW |
| ladder | VRT, VRB | 1 mW | 0.042 mW | 0.042 mW |
| all | | 50 mW | 27.9 mW | 30.2 mW |

"Before" is the CI run of commit dedd2cb, with 7 kohm first-stage loads and the second stage a
schematic without dummies. Both the first array and the second stage draw their current from the
V/R loop, V_D1 / R1 a tail. It rose by 14 % when the first-stage loads went from 8 to 7 kohm for
the chain's bandwidth at ss_hot with the drawn array, and by 8 % more at 6.5 kohm, with the first
array's output exits and the drawn second stage. The two dummy second stages draw about 0.3 mW.
The comparator takes 170 fJ a decision at tt (180 fJ allowed). The encoder's own
supply is the digital one of the chip and is not in these figures.

## Offset budget

The offset is referred to the input of the middle path of a section of the averaged array, one
value a mismatch sample, and split into its parts at each sample.

| Part | Allowance (mV) | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| first stage, sigma1 | 3.46 | 2.21 | 2.20 | 2.20 | 2.22 |
| second stage, sigma2 / A1 | 1.73 | 1.37 | 1.45 | 1.14 | 1.59 |
| comparator, sigma_c / (A1 A2) | 1.0 | 0.54 | 0.59 | 0.39 | 0.67 |
| the whole path, these samples | 4.0 | 2.80 | 2.86 | 2.62 | 2.97 |
| the whole path to plan with | 4.0 | 3.17 | 3.21 | 3.05 | 3.30 |

The first four rows come from the offset bench's 30 samples. Their first-stage part, 2.20 to
2.22 mV, lies below the drawn array's own sigma1 of 2.77 to 2.81 mV over the four corners on its
own 30 samples (`signoff/pre1_array.toml`, 3.46 allowed). The last row puts the array's largest,
2.81 mV, in place of the first-stage part and adds the second-stage and comparator parts above in
root sum: the figure to plan with.

![Offset over 30 samples at ff_hot](plots/offset_histogram.png)

The averaging divides the first stage's own pair mismatch by about 2.8. The second stage's 0.69 um
load strips add about 0.5 mV to its own input-referred offset beside the pair's 4.3 mV
(`scripts/budget.py`).

## Chain

![Chain response at T_1, T_32 and T_63](plots/chain_ac.png)

The chain (first array, second stage, both extracted, and the comparators' input stages) has a
DC gain of 16.8 to 30.5 at its worst threshold and a bandwidth of 294.6 MHz or more at every
corner, 7 % over the project's 275 MHz row at ss_hot. The second stage's output common mode is held
by the replica loop, whose phase margin is 78.3 degrees at worst.

## Timing

| Quantity | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| CLK to CK, the clock driver (ns) | 0.215 | 0.277 | 0.267 | 0.182 |
| TH change after CK, median (ns) | 0.58 | 0.77 | 0.75 | 0.51 |
| TH window after CLK, earliest to latest (ns) | 0.56 to 0.67 | 0.76 to 0.89 | 0.74 to 1.14 | 0.47 to 0.63 |

The encoder takes TH on the falling CLK edge, half a period after the comparators decide.
Three-input majority over each bit and its neighbours (TH_0 = 1, TH_64 = 0) removes a single
bubble, and the one edge of the corrected word gives the code. The Gray word is held on the rising
edge and appears on D at the next falling edge: D shows the decision of rising edge n from 12 ns to
20 ns after that edge (1.5 to 2.5 periods at 125 MHz). While rst_n is low, D reads 000000. Two
bubbles side by side are not corrected.

The encoder's constraints take TH at most 1.8 ns and at least 0.35 ns after the rising CLK edge.
Routed by the stock OpenROAD flow on sky130hd it has 524 cells in 4942 um², no DRC or antenna
violation, 0.063 ns of setup slack (ss, -40 C, 1.60 V, D output) and 0.282 ns of hold slack (ff,
-40 C, 1.95 V) with a 5 % derate, and its routed netlist passes the encoder bench with the kit's
cell models.

## The model

`model/nesaf_adc.sv` is the converter for a chip's simulation: real VINP and VINN, CLK and rst_n
in, D[5:0] out, with `model/nesaf_model.sv` (two real poles, each path's threshold, aperture,
dynamic threshold shift and decision delay) and the encoder's RTL. Against the transistors at the
same corner and input:

| Comparison | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ramp, largest code difference | at most 1 | 1 | 1 | 1 | 1 |
| ramp, samples that differ outside 1 mV of a DC threshold | 0 | 0 | 0 | 0 | 0 |
| 60.5 MHz sine, largest code difference | at most 1 | 1 | 0 | | |
| 60.5 MHz sine, excess error against an ideal quantiser, transistors and model (LSB²) | | 0.031, 0.016 | -0.012, -0.012 | | |
| the two excess errors apart (LSB²) | at most 0.02 | 0.016 | 0 | | |

At ss_hot the model gives the transistors' code at every one of the 64 samples. With the second
stage still a schematic the two excess errors lay 0.027 (tt) and 0.021 LSB² (ss_hot) apart, just
outside the row, after three recorded attempts to close the gap (`doc/failures.md`); with the
drawn second stage and the faster chain the row is met, and which change closed it was not
isolated.

## The drawn blocks

The first preamplifier array and the second stage are drawn in Magic from the PDK's device
generators, and every bench simulates them extracted. The second stage is a 12 um pitch cell,
66 copies of which abut into a row above the first array (the replica, two dummies and the 63
paths), each path above its own slice and taking that slice's outputs on metal3 at the array's
top edge. Each configuration below ended SIGNOFF PASS in the CI run of commit 3c2c162.

| Check | First array (`signoff/pre1_array.toml`, `signoff/pre1_rails.toml`) | Second-stage row (`signoff/pre2_array.toml`) |
|---|---|---|
| DRC, the PDK's KLayout deck and Magic's full rules | no violation | no violation |
| LVS | match (1138 devices, 202 ports) | match (594 devices, 258 ports) |
| area | 102,050 um² (71 slices of 12 um) | 19,846 um² (66 cells of 12 x 25.05 um) |
| wiring | 9419 fF; 18.9 fF on each OUTP and 17.8 fF on each OUTN, the exit to the top edge included | 1923 fF and 17,678 resistors; 3.9 fF on each input and 3.9 to 4.1 fF on each output of a cell |
| own row | first-stage offset sigma1, 30 samples: 2.77 to 2.81 mV over the corners, at most 3.46 | spread of the output common modes and their distance from the replica's: 2.65 (tt), 2.07 (ss_hot), 3.17 (ss_cold), 2.36 (ff_hot) mV, at most 10 |
| supply bands, extracted with resistance | spread of the 63 output common modes: 4.84 (tt), 3.55 (ss_hot), 5.71 (ss_cold), 4.40 (ff_hot) mV, at most 10 | in the row above |
| layout fault | one tail finger on the wrong pair, caught by LVS | the replica's OUTP left off RO, caught by LVS |

![First preamplifier array](pre1_array.png)

![Second-stage pitch cell](pre2_cell.png)

## Not met

Copied from `signoff/pending`:

| Row | Best figure and reason |
|---|---|
| power_pre1 (stretch) | 17.9 mW on VDD1 at tt against 16 mW |
| power_pre2 (stretch) | 10.9 mW on VDD2 at tt against 6 mW |
| sine_sfdr (stretch) | 42.9 dB at tt and 42.7 dB at ss_hot against 45 dB |
| dnl (stretch) | 0.527 LSB on the model at ss_hot sample 4 against 0.5; the other four samples read 0.35 to 0.45 |
| sfdr (stretch) | 39.7 to 45.0 dB on the model over the five ss_hot samples against 45 dB |

Not built yet, and listed there too: the comparator row with its clock spine (comp_skew) and the
power-down mode (pd_power_uw, wake_ns).
