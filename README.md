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

## Cells and supplies

| Cell | Source | Contents | Supply |
|---|---|---|---|
| `nesaf_ladder` | xschem | 70 res_high_po units of about 101 ohm, MIM capacitors at VRB, the centre tap and VRT, and one between each pair of taps t(j) and t(-j) | VRT, VRB |
| `nesaf_pre1` | xschem | one slice: two 8/0.23 nfet pairs with crossed drains, each device as two 4/0.23 fingers, two 20/0.5 tails as two fingers each, two 7 kohm res_high_po loads, averaging resistors | VDD1 |
| `nesaf_pre1_array` | SPICE and Magic layout | 71 slices (four dummies at each end), ends of the averaging line cross-connected; drawn by `layout/nesaf_pre1_array.tcl`, and every bench simulates its extracted netlist | VDD1 |
| `nesaf_pre2` | xschem | 5.5/0.33 nfet pair, low-Vt pfet and res_high_po loads, output common mode from PB2 | VDD2 |
| `nesaf_cmbias` | xschem | replica second stage and the OTA that drives PB2, with a low-Vt 8/4 mirror | VDD2 |
| `nesaf_bias` | xschem | IBIAS diode, V/R loop (I_tail R1 held at a fixed fraction of VRB, a 1.5 kohm zero on its capacitor), mirror lines, reference drops | VDD1, VDD2 |
| `nesaf_comp` | xschem | double-tail comparator, 3/0.15 input pair, SR output latch | VDDD |
| `nesaf_clkdrv` | xschem | tapered inverters, CLK to CK and CKB | VDDD |
| `nesaf_core` | SPICE | all of the above | |

The core's ports are `VDD1 VDD2 VDDD VSS VINP VINN VRT VRB CLK IBIAS TH1 ... TH63`. VRT and VRB
are 1.47344 V and 0.92656 V, IBIAS is 100 uA into the core, and CLK is 125 MHz with a 50 % duty
cycle. The comparators reset while CLK is low and decide on its rising edge.

## Results

Every figure below comes from `signoff sim signoff/nesaf.toml BENCH --corner CORNER`, one bench at
one corner, with the first preamplifier array extracted from its layout and every other block on
its schematic with junction areas and estimated wire loads. The run's commit is named beside each
group. The model and the encoder are not built.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Commit |
|---|---|---|---|---|---|---|
| missing codes, bubbles, falls on the 128-cycle ramp | 0 each | 0, 0, 0 | | | | 098074f |
| latest TH change after CK (ns) | at most 1.5 | 0.44 | | | | 098074f |
| earliest TH change after CK (ns) | at least 0.2 | 0.34 | | | | 098074f |
| chain gain A1 A2, worst of T_1, T_32, T_63 | at least 15 | 23.8 | 21.0 | 33.6 | 18.0 | 098074f |
| chain bandwidth (MHz) | at least 250 | 315 | 259 | 280 | 366 | 098074f |
| headroom, first-stage tails, balanced and full scale (mV) | above 0 | 91, 88 | 84, 81 | 65, 62 | 111, 107 | 098074f |
| ladder tap error after a full-scale step (mV) | at most 3.9 | 0.21 | 0.20 | | | b9b9a92 |
| bias loops' phase margin, worse of the two (deg) | at least 60 | 75.1 | 76.3 | 70.9 | 79.3 | 098074f |
| bias loops' start-up after a supply ramp (ns) | at most 3000 | 1636 | 1790 | 1877 | 1475 | 098074f |
| 60.5 MHz sine, loss against an ideal quantiser (dB) | at most 3 | 2.08 | 2.63 | | | b9b9a92 |
| 60.5 MHz sine, SNDR and SFDR (dB) | 33 and 45 (stretch) | 36.9, 42.6 | 34.7, 39.8 | | | b9b9a92 |

The ss_hot chain run was made in a second work tree with the 7 kohm loads on commit 41b47a3, the
design of 098074f. An empty cell is a corner that was not run. Power at tt over the ramp is
28.0 mW in all (row: at most 50 mW), with 16.6 mW on VDD1 (budget 16 mW), 9.97 mW on VDD2
(budget 6 mW), 1.25 mW on VDDD (budget 2 mW) and 0.042 mW from the references (budget 1 mW).
The first array and the second stage are over their budgets, which are stretch rows, because
both draw their current from the V/R loop, whose current rose by 14 % when the loads went from 8
to 7 kohm for the chain's bandwidth with the drawn array.

### Run times

Each bench's time for one run, from the `signoff sim` runs above on a machine that ran up to eight
simulations at once. CI runs every bench at the four locked corners (offset with 30 samples at
each, so 120 runs) and the sine at tt and ss_hot.

| Bench | Minutes a run |
|---|---|
| ramp | 30 (tt) |
| offset, one sample | 3.2 |
| sine | 17 to 18 |
| chain | 3.5 to 4 |
| tap | 4.8 |
| comp | 2.6 |
| replica | 0.4 |
| pre1_offset, one sample (first array alone) | 0.5 |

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
of xs0. VDD1 runs in a 4 um band on metal2 to metal4 over the loads, and VSS in a metal4 band over
the tails, strapped to the tap rail below them. Sizes are read from `scripts/chain_cells.py`,
which also writes the slice's schematic with one device a finger, so the schematic and the
extracted array carry the same mismatch draws.

![First preamplifier array](doc/pre1_array.png)

![One slice: tails, input rows, averaging and load strips](doc/pre1_slice.png)

`signoff/pre1_array.toml` (kind analog) judges the drawn array on its own. Figures from the
extracted layout, `signoff run signoff/pre1_array.toml` at commit f70e459, which ended SIGNOFF PASS
in 24 minutes on two cores:

| Check | Result |
|---|---|
| DRC, the PDK's KLayout deck and Magic's full rules | no violation |
| LVS | 1138 devices and 202 ports match |
| area (um²) | 104,759 (862 um by 121 um) |
| wiring on each output node (fF) | 13.7 to 14.7 (2.9 of it to the other output), against 8 fF of estimate plus about 9 fF of room |
| wiring of the whole array (fF) | 8497 |
| first-stage offset sigma1 of path 32, 30 samples (mV), at most 3.46 | 1.93 (tt), 1.92 (ss_hot), 1.92 (ss_cold), 1.93 (ff_hot) |

The row draws the same 30 seeds at every corner, which is why its four values lie so close. A
second set of 30 seeds (`signoff sim signoff/pre1_array.toml pre1_offset --corner tt --seed 2`)
read 2.58 mV extracted, and the slice's schematic read 2.74 mV and 3.12 mV on the two seed sets
(`--schematic`). The extracted and schematic samples cannot be paired, because ngspice hands out
the mismatch draws in netlist order, which extraction changes.

The tail nodes of every slice are labelled in the top cell (xs35.sa, xs35.sb), so a bench that
instantiates the array itself can probe v(xpre1.xs35.sa) on the extracted netlist. signoff does
not resolve such a probe through a SPICE level (v(xcore.xpre1.xs35.sa) inside `nesaf_core`), so
the chain bench instantiates the chain's blocks itself.

## Building and testing

The project needs the `signoff` command, the project's sign-off, installed on this machine with
ngspice, xschem, Magic, Netgen, KLayout and the sky130A PDK under `$PDK_ROOT`. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells into `build/netlist`, draws the first array and runs the typical ramp |
| `make layout` | draws the first preamplifier array with Magic into `build/layout/nesaf_pre1_array.gds` |
| `make test` | builds the netlists and the layout, runs the pytest tests of `scripts/`, then `signoff run` on every configuration in `signoff/` |
| `make crossings` | each block's shortest bench at the crossing corners of `crossings/crossings.toml`, one run at a time, outside CI (about two hours) |
| `.ci/run` | installs what the tests use, runs `make test` and prints `signoff/pending` |

`signoff/nesaf.limits.toml` is the locked specification and is never edited here.
`signoff/nesaf.toml` includes it and adds the cells, the benches and the project's own rows.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells with their symbols |
| `spice/` | `nesaf_pre1_array.spice` and `nesaf_core.spice` |
| `layout/` | `nesaf_pre1_array.tcl`, the Magic script that draws the first preamplifier array from the PDK's device generators |
| `benches/` | ngspice decks: ramp, sine, offset, chain, tap, replica, the comparator's own bench, and `pre1_offset` for the first array alone |
| `scripts/` | measurement code (ramp, sine and offset post-processing), the offset budget, netlist generators, the layout picture (`layout_png.py`) |
| `crossings/` | `crossings.toml`, the configuration of `make crossings` |
| `tests/` | pytest tests of the scripts; inputs in `tests/cases`, planted faults in `tests/faults` |
| `doc/` | `design_review.rst`, `failures.md`, `crossings.md`, pictures of the first array's layout |

Generated files say so in their first line and name their generator: `scripts/gen_core.py` writes
`spice/nesaf_core.spice`, `benches/th_load.spice` and `benches/core_nodeset.spice`,
`scripts/gen_ladder_sch.py` the ladder's schematic, and `scripts/chain_cells.py` the chain's
schematics and `spice/nesaf_pre1_array.spice`.
