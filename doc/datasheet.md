# nesaf datasheet

nesaf is a 6-bit, 125 MS/s flash ADC core on SKY130 for the baseband of a WLAN receiver, with a
thermometer-to-Gray encoder on sky130_fd_sc_hd. A single res_high_po ladder gives both polarities
of every threshold, two averaged preamplifier stages amplify each threshold crossing, and 63
double-tail comparators decide on the rising clock edge. The first stage's tail current is held by
a V/R loop and the second stage's output common mode by replica bias, so gain and headroom hold
over process, supply and temperature. The comparator-path offset sigma is at most 2.92 mV
untrimmed (4 mV allowed), with no missing codes at any corner.

Unless a figure says otherwise, it comes from the CI run of commit dedd2cb (`.ci/run` in a fresh
clone with an empty HOME). In every transistor figure the first preamplifier array is extracted
from its layout and every other block is its schematic, with junction areas and estimated wire
loads. Figures marked "model" come from the real-number model with parameters from block runs of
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
| VDD1 | supply | 1.8 V (1.7 to 1.9 V) | first array, 16.6 mW at tt |
| VDD2 | supply | 1.8 V (1.7 to 1.9 V) | second stages, replica and bias, 9.97 mW at tt |
| VDDD | supply | 1.8 V (1.7 to 1.9 V) | comparators, clock driver and the encoder's input buffers, 1.12 mW at tt |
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
| offset sigma, 30 samples (mV) | at most 4 | 2.71 | 2.80 | 2.51 | 2.92 | transistors |
| chain gain A1 A2, worst of T_1, T_32, T_63 | at least 15 | 23.8 | 21.0 | 33.6 | 18.0 | transistors |
| chain bandwidth (MHz) | at least 250 | 318 | 261 | 281 | 370 | transistors |
| ladder tap error after a full-scale step (mV) | at most 3.9 | 0.21 | 0.20 | 0.21 | 0.25 | transistors |
| bias loops' phase margin, worse of the two (deg) | at least 60 | 75.1 | 76.3 | 70.9 | 79.3 | transistors |
| bias loops' start-up after a supply ramp (ns) | at most 3000 | 1636 | 1790 | 1877 | 1475 | transistors |
| comparator decisions at 0.5 to 100 mV overdrive | 0 wrong | 0 | 0 | 0 | 0 | schematic comparator |
| latest and earliest TH change after CLK (ns) | at most 1.8, at least 0.35 | 0.67, 0.56 | 0.93, 0.75 | 0.95, 0.74 | 0.86, 0.46 | transistors |
| Gray words from the encoder on the ramp, wrong | 0 | 0 | 0 | 0 | 0 | transistors and RTL |
| 60.5 MHz sine, loss against an ideal quantiser (dB) | at most 3 | 2.61 | 2.59 | | | transistors |
| 60.5 MHz sine, SNDR and SFDR, 64 samples (dB) | at least 33 and 45 (stretch) | 36.9, 42.6 | 34.4, 39.3 | | | transistors |
| 61.0 MHz sine, SNDR over 4096 samples, five mismatch samples (dB) | at least 33 | | 35.0 to 35.8 | | | model |
| DNL of the thresholds, five samples (LSB) | at most 0.5 (stretch) | | 0.39 to 0.51 | | | model |
| SFDR at 61.0 MHz, five samples (dB) | at least 45 (stretch) | | 40.0 to 45.9 | | | model |
| power (mW) | at most 50 | 27.9 | | | | transistors |

The converter's Nyquist SNDR is the model's 4096-sample figure: 35.0 to 35.8 dB at ss_hot over
five mismatch samples (sndr bench). A 64-sample transistor sine is a noisy figure, because a few
codes that flip near their thresholds move it by a decibel. Moved half a sample-phase step (2.8
degrees, 129 ps at 60.5 MHz) from the project's own phase of 17 degrees, the same transistor sine
read as follows (`signoff sim signoff/nesaf_sine.toml sine --corner tt,ss_hot --at phase=19.8125`
on the tree of the commit that added this datasheet, whose netlists equal those of dedd2cb):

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

| Block | Supply | Budget | tt |
|---|---|---|---|
| first array | VDD1 | 16 mW | 16.6 mW (over, stretch) |
| second stage, replica and bias | VDD2 | 6 mW | 9.97 mW (over, stretch) |
| comparators, clock driver, encoder input buffers | VDDD | 2 mW | 1.12 mW |
| ladder | VRT, VRB | 1 mW | 0.042 mW |
| all | | 50 mW | 27.9 mW |

Both the first array and the second stage draw their current from the V/R loop. It rose by 14 %
when the first-stage loads went from 8 to 7 kohm for the chain's bandwidth at ss_hot with the
drawn array. The comparator takes 171 fJ a decision at tt (180 fJ allowed). The encoder's own
supply is the digital one of the chip and is not in these figures.

## Offset budget

The offset is referred to the input of the middle path of a section of the averaged array, one
value a mismatch sample, and split into its parts at each sample.

| Part | Allowance (mV) | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| first stage, sigma1 | 3.46 | 1.92 | 1.91 | 1.91 | 1.92 |
| second stage, sigma2 / A1 | 1.73 | 1.48 | 1.57 | 1.27 | 1.69 |
| comparator, sigma_c / (A1 A2) | 1.0 | 0.52 | 0.58 | 0.38 | 0.67 |
| the whole path | 4.0 | 2.71 | 2.80 | 2.51 | 2.92 |

![Offset over 30 samples at ff_hot](plots/offset_histogram.png)

The averaging divides the first stage's own pair mismatch by about 2.8. The drawn array alone,
extracted, reads sigma1 of 3.10 mV on its own 30 seeds (`signoff/pre1_array.toml`), against 3.46
allowed.

## Chain

![Chain response at T_1, T_32 and T_63](plots/chain_ac.png)

The chain (first array, second stage) has a DC gain of 18.0 to 33.6 at its worst threshold and a
bandwidth of 261 MHz or more at every corner. The second stage's output common mode is held by the
replica loop, whose phase margin is 70.9 degrees at worst.

## Timing

| Quantity | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| CLK to CK, the clock driver (ns) | 0.215 | 0.277 | 0.267 | 0.182 |
| TH change after CK, median (ns) | 0.57 | 0.76 | 0.75 | 0.50 |
| TH window after CLK, earliest to latest (ns) | 0.56 to 0.67 | 0.75 to 0.93 | 0.74 to 0.95 | 0.46 to 0.86 |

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
| 60.5 MHz sine, largest code difference | at most 1 | 1 | 1 | | |
| 60.5 MHz sine, excess error against an ideal quantiser, transistors and model (LSB²) | | 0.046, 0.074 | 0.082, 0.061 | | |
| the two excess errors apart (LSB²) | at most 0.02 | 0.027 (not met) | 0.021 (not met) | | |
| 60.5 MHz sine, SNDR of transistors and model (dB) | | 36.9, 35.9 | 34.4, 35.0 | | |

The model's excess error lies above the transistors' at tt and below it at ss_hot, in both cases
a little further than the row allows. `doc/failures.md` follows the three attempts to close the
gap, and the row stays open.

## The drawn first array

| Check | Result |
|---|---|
| DRC, the PDK's KLayout deck and Magic's full rules | no violation |
| LVS | match (1138 devices, 202 ports) |
| area | 104,396 um² |
| wiring of the whole array | 8960 fF; 14.6 fF on each output node |
| first-stage offset sigma1, 30 samples (mV) | 3.10 (tt), 3.07 (ss_hot), 3.10 (ss_cold), 3.10 (ff_hot) |
| spread of the 63 output common modes, extracted with resistance (mV) | 5.09 (tt), 3.77 (ss_hot), 5.85 (ss_cold), 4.77 (ff_hot), at most 10 |

![First preamplifier array](pre1_array.png)

## Not met

Copied from `signoff/pending`:

| Row | Best figure and reason |
|---|---|
| sine_excess_agreement | the model's excess error lies 0.027 LSB² from the transistors' at tt and 0.021 at ss_hot, where the row allows 0.02, after three recorded attempts (`doc/failures.md`) |
| power_pre1 (stretch) | 16.6 mW on VDD1 at tt against 16 mW |
| power_pre2 (stretch) | 9.97 mW on VDD2 at tt against 6 mW |
| sine_sfdr (stretch) | 42.6 dB at tt and 39.3 dB at ss_hot against 45 dB |
| dnl (stretch) | 0.511 LSB on the model at ss_hot sample 1 against 0.5; the other four samples read 0.39 to 0.45 |
| sfdr (stretch) | 40.0 to 45.9 dB on the model over the five ss_hot samples against 45 dB |
