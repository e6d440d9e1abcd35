# Crossing corners

The locked corners pair slow devices with high resistors and capacitors and fast devices with low
ones. The specification's ranges also allow the other pairings, the skewed n/p processes and the
fast corner at low supply, and these are where the bias loops and the first stage's headroom are
weakest. We run each block's shortest bench there once, outside CI, with `make crossings`. It runs
`signoff sim crossings/crossings.toml BENCH --corner CORNER` for the replica, chain, tap and comp
benches, one make target a run (`make -j4 crossings` runs four at a time), and keeps each run's
output in `build/crossings/`.

`crossings/crossings.toml` includes `signoff/nesaf.toml`, so the benches, cells and rows are the
project's own, and adds the corners below. Corners of an included file and of the including one
add up, and `signoff validate` accepts the result. The file sits outside `signoff/` because CI
runs every configuration there.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rlow_17 | ss | 1.7 | -40 | low |
| ss_hot_rlow_17 | ss | 1.7 | 85 | low |
| ff_cold_rhigh_17 | ff | 1.7 | -40 | high |
| ff_hot_rhigh_17 | ff | 1.7 | 85 | high |
| ff_cold_rlow_17 | ff | 1.7 | -40 | low |
| ff_hot_rlow_17 | ff | 1.7 | 85 | low |
| ff_cold_rhigh_19 | ff | 1.9 | -40 | high |
| ff_hot_rhigh_19 | ff | 1.9 | 85 | high |
| ff_cold_rlow_19 | ff | 1.9 | -40 | low |
| sf_cold_rhigh_17 | sf | 1.7 | -40 | high |
| sf_hot_rhigh_17 | sf | 1.7 | 85 | high |
| sf_cold_rlow_17 | sf | 1.7 | -40 | low |
| sf_hot_rlow_17 | sf | 1.7 | 85 | low |
| fs_cold_rhigh_17 | fs | 1.7 | -40 | high |
| fs_hot_rhigh_17 | fs | 1.7 | 85 | high |
| fs_cold_rlow_17 | fs | 1.7 | -40 | low |
| fs_hot_rlow_17 | fs | 1.7 | 85 | low |

## Results

The tables of this section come from the schematics, with junction areas and estimated wire
loads, before the first array was drawn and while its loads were 8 kohm. The reruns on the final
design, with the array extracted, follow in their own section below. Each was made by `signoff sim crossings/crossings.toml BENCH
--corner CORNER` at the commit named above its table. The locked corners come first for
comparison. A void entry is a run that gave no value.

A corner takes about 20 s for the replica bench, 1 to 2 min for the chain, 3 to 4 min for the tap
bench and 2.5 to 3.5 min for the comparator on one core of a shared machine, so `make crossings`
runs for a little over two hours.

### Bias loops

Replica bench, commit 853f33c. The V/R loop is the first stage's tail loop in `nesaf_bias`, and
the common-mode loop is the replica loop in `nesaf_cmbias`. Loop gains are read at 1 kHz.

| Corner | V/R PM (deg) | common-mode PM (deg) | V/R loop gain (dB) | common-mode loop gain (dB) | start-up (ns) |
|---|---|---|---|---|---|
| tt | 97 | 78.8 | 55.4 | 34.3 | 1675 |
| ss_hot | 98 | 79.3 | 53.7 | 33.9 | 1832 |
| ss_cold | 97.3 | 73.8 | 54.1 | 36.9 | 1905 |
| ff_hot | 95.3 | 86 | 54.7 | 23.5 | 1538 |
| ss_cold_rlow_17 | 94 | 77 | 50.9 | 34.2 | 1710 |
| ss_hot_rlow_17 | 93.3 | 82 | 51.4 | 31.5 | 1662 |
| ff_cold_rhigh_17 | 94.7 | 75.6 | 53.6 | 36.1 | 1719 |
| ff_hot_rhigh_17 | 99.3 | 84.4 | 53 | 24.2 | 1704 |
| ff_cold_rlow_17 | 94.6 | 78.6 | 50.8 | 34.3 | 1558 |
| ff_hot_rlow_17 | 95 | 87.8 | 50.9 | 21.2 | 1559 |
| ff_cold_rhigh_19 | 94.1 | 74.8 | 58.3 | 36.8 | 1704 |
| ff_hot_rhigh_19 | 99.4 | 83.2 | 56.1 | 25.7 | 1683 |
| ff_cold_rlow_19 | 94.9 | 77.8 | 56.8 | 35 | 1544 |
| sf_cold_rhigh_17 | 95.9 | 75.7 | 47.7 | 34.3 | 1735 |
| sf_hot_rhigh_17 | 98.1 | 81.9 | 50.7 | 30.5 | 1718 |
| sf_cold_rlow_17 | 93 | 78.8 | 41.8 | 32 | 1570 |
| sf_hot_rlow_17 | 93.7 | 84.3 | 47.4 | 28.4 | 1566 |
| fs_cold_rhigh_17 | 97.7 | 73.4 | 56.5 | 38.5 | 1887 |
| fs_hot_rhigh_17 | 98.8 | 80.3 | 55 | 30.5 | 1807 |
| fs_cold_rlow_17 | 94.7 | 76.6 | 54.4 | 36.5 | 1697 |
| fs_hot_rlow_17 | 94 | 83.4 | 53.2 | 27.7 | 1647 |

### Preamplifier chain

Chain bench, commit 9b3db11 (the design of 853f33c). Gain, bandwidth, A1 and A2 are the worst
of the paths of T_1, T_32 and T_63, and VCM2 is the second stages' mean output common mode there.

| Corner | gain | bandwidth (MHz) | A1 | A2 | VCM2 (V) |
|---|---|---|---|---|---|
| tt | 23.7 | 337 | 3.37 | 7.05 | 1.29 |
| ss_hot | 21 | 276 | 3.17 | 6.63 | 1.19 |
| ss_cold | 33.6 | 294 | 4 | 8.38 | 1.2 |
| ff_hot | 17.8 | 398 | 2.9 | 6.14 | 1.38 |
| ss_cold_rlow_17 | 28.1 | 410 | 3.76 | 7.48 | 1.2 |
| ss_hot_rlow_17 | 17.9 | 388 | 3.01 | 5.94 | 1.2 |
| ff_cold_rhigh_17 | 31.1 | 302 | 3.72 | 8.36 | 1.19 |
| ff_hot_rhigh_17 | 19.9 | 283 | 3.01 | 6.62 | 1.19 |
| ff_cold_rlow_17 | 26.7 | 422 | 3.54 | 7.56 | 1.19 |
| ff_hot_rlow_17 | 17.3 | 397 | 2.88 | 6.01 | 1.19 |
| ff_cold_rhigh_19 | 32.1 | 303 | 3.75 | 8.57 | 1.37 |
| ff_hot_rhigh_19 | 20.5 | 283 | 3.03 | 6.77 | 1.38 |
| ff_cold_rlow_19 | 27.6 | 423 | 3.56 | 7.74 | 1.38 |
| sf_cold_rhigh_17 | 31.6 | 304 | 3.84 | 8.23 | 1.19 |
| sf_hot_rhigh_17 | 20.1 | 285 | 3.08 | 6.52 | 1.19 |
| sf_cold_rlow_17 | 27 | 425 | 3.63 | 7.43 | 1.19 |
| sf_hot_rlow_17 | 17.3 | 402 | 2.94 | 5.91 | 1.19 |
| fs_cold_rhigh_17 | 33.1 | 293 | 3.89 | 8.49 | 1.2 |
| fs_hot_rhigh_17 | 20.9 | 274 | 3.11 | 6.72 | 1.19 |
| fs_cold_rlow_17 | 27.8 | 408 | 3.67 | 7.59 | 1.2 |
| fs_hot_rlow_17 | 17.8 | 384 | 2.96 | 6.03 | 1.2 |

The margins are vds - vdsat in mV, the worst device of each class. The balanced columns are
taken at the three thresholds, and the full-scale columns with the input at +0.5 V and -0.5 V.

| Corner | tail 1 | input 1 | input 2 | tail 2 | load 2 | tail 1, full scale | input 1, full scale |
|---|---|---|---|---|---|---|---|
| tt | 107 | 655 | 683 | 317 | 232 | 104 | 200 |
| ss_hot | 106 | 524 | 648 | 220 | 206 | 103 | 67.7 |
| ss_cold | 76.9 | 607 | 759 | 207 | 238 | 73.6 | 122 |
| ff_hot | 128 | 710 | 625 | 414 | 254 | 125 | 274 |
| ss_cold_rlow_17 | 57.9 | 619 | 762 | 181 | 214 | 54.4 | 136 |
| ss_hot_rlow_17 | 79.1 | 534 | 652 | 181 | 180 | 75.9 | 77.6 |
| ff_cold_rhigh_17 | 121 | 588 | 702 | 270 | 291 | 118 | 132 |
| ff_hot_rhigh_17 | 150 | 504 | 597 | 283 | 285 | 147 | 69.4 |
| ff_cold_rlow_17 | 102 | 598 | 708 | 243 | 268 | 98.8 | 143 |
| ff_hot_rlow_17 | 124 | 513 | 604 | 245 | 263 | 121 | 77.9 |
| ff_cold_rhigh_19 | 125 | 785 | 719 | 439 | 296 | 122 | 327 |
| ff_hot_rhigh_19 | 154 | 701 | 617 | 452 | 283 | 151 | 266 |
| ff_cold_rlow_19 | 106 | 794 | 727 | 412 | 268 | 103 | 338 |
| sf_cold_rhigh_17 | 128 | 572 | 693 | 277 | 318 | 125 | 110 |
| sf_hot_rhigh_17 | 157 | 488 | 587 | 289 | 306 | 154 | 48.9 |
| sf_cold_rlow_17 | 109 | 582 | 700 | 250 | 294 | 105 | 122 |
| sf_hot_rlow_17 | 131 | 496 | 594 | 250 | 282 | 128 | 56.9 |
| fs_cold_rhigh_17 | 69.4 | 622 | 768 | 200 | 199 | 66.2 | 140 |
| fs_hot_rhigh_17 | 98.1 | 540 | 658 | 213 | 171 | 95.2 | 86.7 |
| fs_cold_rlow_17 | 50.8 | 635 | 771 | 174 | 174 | 47.3 | 154 |
| fs_hot_rlow_17 | 72.2 | 551 | 663 | 176 | 146 | 69.1 | 97.1 |

### Comparator

Comp bench, commit 793a155, at the crossing corners. The comparator, its clock driver and the
bench have not changed since. The energy budget of 180 fJ is a typical figure, so the runs above it at 1.9 V and -40 C
are recorded but break nothing.

| Corner | wrong decisions | latest TH (ns) | earliest TH (ns) | clock skew (ps) | energy (fJ) |
|---|---|---|---|---|---|
| ss_cold_rlow_17 | 0 | 0.897 | 0.473 | 19.4 | 143 |
| ss_hot_rlow_17 | 0 | 0.784 | 0.462 | 11.2 | 160 |
| ff_cold_rhigh_17 | 0 | 0.53 | 0.321 | 19.7 | 142 |
| ff_hot_rhigh_17 | 0 | 0.501 | 0.318 | 10.8 | 160 |
| ff_cold_rlow_17 | 0 | 0.53 | 0.321 | 19.7 | 142 |
| ff_hot_rlow_17 | 0 | 0.501 | 0.318 | 10.8 | 160 |
| ff_cold_rhigh_19 | 0 | 0.405 | 0.267 | 17 | 182 |
| ff_hot_rhigh_19 | 0 | 0.418 | 0.273 | 10 | 203 |
| ff_cold_rlow_19 | 0 | 0.405 | 0.267 | 17 | 182 |
| sf_cold_rhigh_17 | 0 | 0.704 | 0.416 | 23.6 | 133 |
| sf_hot_rhigh_17 | 0 | 0.583 | 0.382 | 15.3 | 149 |
| sf_cold_rlow_17 | 0 | 0.704 | 0.416 | 23.6 | 133 |
| sf_hot_rlow_17 | 0 | 0.583 | 0.382 | 15.3 | 149 |
| fs_cold_rhigh_17 | 0 | 0.691 | 0.368 | 11 | 152 |
| fs_hot_rhigh_17 | 0 | 0.669 | 0.383 | 5.81 | 172 |
| fs_cold_rlow_17 | 0 | 0.691 | 0.368 | 11 | 152 |
| fs_hot_rlow_17 | 0 | 0.669 | 0.383 | 5.81 | 172 |

### Ladder

Tap bench, commit 853f33c. The figure is the largest tap error at the four decisions after a
full-scale step, against the row's 3.9 mV.

| Corner | tap error (mV) |
|---|---|
| ss_cold_rlow_17 | 0.015 |
| ss_hot_rlow_17 | 0.0415 |
| ff_cold_rhigh_17 | 0.0301 |
| ff_hot_rhigh_17 | 0.0566 |
| ff_cold_rlow_17 | 0.011 |
| ff_hot_rlow_17 | 0.0192 |
| ff_cold_rhigh_19 | 0.0922 |
| ff_hot_rhigh_19 | 0.0993 |
| ff_cold_rlow_19 | 0.108 |
| sf_cold_rhigh_17 | 0.0309 |
| sf_hot_rhigh_17 | 0.0748 |
| sf_cold_rlow_17 | 0.0191 |
| sf_hot_rlow_17 | 0.0542 |
| fs_cold_rhigh_17 | 0.0404 |
| fs_hot_rhigh_17 | 0.0719 |
| fs_cold_rlow_17 | 0.0478 |
| fs_hot_rlow_17 | 0.0359 |

## Cases that broke and were mended

The first runs at the crossings were made on commit 9501229 unless the table says otherwise. Each
case is traced in `doc/failures.md`.

| Case | Before | Fix | After (commits 853f33c and 9b3db11) |
|---|---|---|---|
| common-mode loop, sf, 1.7 V, -40 C, high resistors | run void: no unity crossing; the replica output at 1.383 V with its loads 58 mV into triode (operating point of the same deck) | low-Vt 8/4 mirror and 4/1 inputs in the common-mode amplifier | loop gain 34.3 dB, 75.7 deg; VCM2 1.187 V, loads 318 mV clear of triode |
| V/R loop, ff, 1.9 V, -40 C, high resistors | 56.8 deg (57.4 deg at 1.7 V) | 1.5 kohm res_high_po in series with the compensation capacitor | 94.1 deg (94.7 deg at 1.7 V) |
| first-stage tails, ss, 1.7 V, -40 C, low resistors | 31.7 mV (chain bench, commit 793a155) | 20/0.5 tails, NB1 diode without the narrow-width factor | 57.9 mV |
| first-stage tails, fs, 1.7 V, 85 C, low resistors | 38.0 mV (chain bench, commit 793a155) | the same | 72.2 mV |

The smallest tail margin over all corners is now 47.3 mV, at fs, -40 C with low resistors and
full-scale input. Rows replica_pm, chain_m_tail1 and chain_m_tail1_full_scale check the same
quantities at the locked corners in CI. The crossing corners are only in this configuration, so
CI does not repeat them.

## Reruns with the drawn array and 7 kohm loads

After the first array was drawn, its loads went from 8 to 7 kohm for the chain's bandwidth at
ss_hot, so its tails carry 14 % more current and the V/R loop's replica is 14 % smaller. We reran
the crossings where that change bears most: the loops at the corners that had broken them and at
the two resistor extremes of sf, and the chain where its tail margin, bandwidth or gain was
smallest. Each is one `signoff sim crossings/crossings.toml BENCH --corner CORNER`, with the first
array extracted. The replica runs are of commit 098074f, the chain runs of commits 098074f
(first three) and b9b9a92. The other crossing corners were not rerun.

| Corner | V/R PM (deg) | common-mode PM (deg) | V/R loop gain (dB) | common-mode loop gain (dB) | start-up (ns) |
|---|---|---|---|---|---|
| sf_cold_rhigh_17 | 100.6 | 72.1 | 45.4 | 34.4 | 1698 |
| sf_cold_rlow_17 | 96.6 | 75.9 | 37.9 | 29.8 | 1539 |
| fs_cold_rlow_17 | 97.8 | 73.1 | 53.3 | 37.7 | 1671 |
| ff_cold_rhigh_19 | 98.5 | 70.2 | 57.6 | 39.6 | 1664 |

| Corner | gain | bandwidth (MHz) | A1 | A2 | tail 1 (mV) | tail 1, full scale (mV) | input 1, full scale (mV) | load 2 (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_rlow_17 | 27.7 | 383 | 3.50 | 7.91 | 45.6 | 42.2 | 164 | 137 |
| fs_cold_rlow_17 | 27.2 | 382 | 3.42 | 7.94 | 38.0 | 34.6 | 185 | 90.2 |
| ff_hot_rlow_17 | 17.5 | 365 | 2.77 | 6.33 | 107 | 104 | 87.6 | 116 |
| fs_hot_rhigh_17 | 20.8 | 260 | 2.96 | 7.02 | 78.4 | 75.5 | 111 | 64.8 |
| sf_hot_rlow_17 | 17.6 | 371 | 2.81 | 6.25 | 112 | 109 | 66.2 | 147 |

Every row still holds. The smallest margins are now the first-stage tails at fs, -40 C with low
resistors (34.6 mV at full scale, against 47.3 mV with 8 kohm loads) and the bandwidth at fs,
85 C with high resistors (260 MHz against the row's 250 MHz). The V/R amplifier's own tail device
is in triode at sf, -40 C (seen in the operating point at 8 kohm), and its loop gain is lowest
there (37.9 dB with low resistors), so that is the first place to look if the loop is changed.

## The whole set on the final design

Every crossing run, repeated with `make -j6 crossings` on commit 12d4140: the first array drawn
with its supply bands on metal5 and extracted (capacitance), 7 kohm loads, the other blocks
schematic. The replica and comp benches do not use the array. Margins are in mV, as the chain
bench prints them (tail 1 and input 1 of the first stage, input 2, tail 2 and load 2 of the
second stage, at the balanced slices, and the first stage at full scale).

| Corner | V/R PM (deg) | common-mode PM (deg) | V/R loop gain (dB) | common-mode loop gain (dB) | start-up (ns) |
|---|---|---|---|---|---|
| ss_cold_rlow_17 | 96.9 | 74.6 | 49.0 | 32.0 | 1688 |
| ss_hot_rlow_17 | 95.2 | 79.6 | 50.0 | 31.4 | 1625 |
| ff_cold_rhigh_17 | 99.3 | 71.0 | 52.4 | 39.0 | 1678 |
| ff_hot_rhigh_17 | 103.5 | 77.2 | 52.1 | 34.2 | 1629 |
| ff_cold_rlow_17 | 98.6 | 74.0 | 49.1 | 36.8 | 1522 |
| ff_hot_rlow_17 | 97.6 | 80.0 | 49.7 | 32.1 | 1490 |
| ff_cold_rhigh_19 | 98.5 | 70.2 | 57.6 | 39.6 | 1664 |
| ff_hot_rhigh_19 | 103.8 | 76.6 | 55.5 | 34.8 | 1613 |
| ff_cold_rlow_19 | 99.1 | 73.2 | 56.0 | 37.5 | 1509 |
| sf_cold_rhigh_17 | 100.6 | 72.1 | 45.4 | 34.4 | 1698 |
| sf_hot_rhigh_17 | 101.9 | 77.2 | 49.4 | 33.7 | 1651 |
| sf_cold_rlow_17 | 96.6 | 75.9 | 37.9 | 29.8 | 1539 |
| sf_hot_rlow_17 | 96.1 | 80.3 | 45.3 | 30.5 | 1506 |
| fs_cold_rhigh_17 | 102.5 | 69.8 | 55.6 | 40.1 | 1856 |
| fs_hot_rhigh_17 | 102.0 | 76.3 | 54.2 | 35.5 | 1759 |
| fs_cold_rlow_17 | 97.8 | 73.1 | 53.3 | 37.7 | 1671 |
| fs_hot_rlow_17 | 95.9 | 79.4 | 52.2 | 33.1 | 1602 |

| Corner | gain | bandwidth (MHz) | A1 | A2 | tail 1 | input 1 | input 2 | tail 2 | load 2 | tail 1, full scale | input 1, full scale |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_rlow_17 | 27.7 | 387 | 3.50 | 7.91 | 45.6 | 637 | 745 | 183 | 137 | 42.2 | 164 |
| ss_hot_rlow_17 | 17.5 | 362 | 2.83 | 6.17 | 56.7 | 551 | 635 | 176 | 68 | 53.6 | 101 |
| ff_cold_rhigh_17 | 31.9 | 288 | 3.55 | 8.99 | 110.4 | 597 | 693 | 268 | 206 | 107.1 | 143 |
| ff_hot_rhigh_17 | 20.5 | 266 | 2.91 | 7.06 | 133.8 | 512 | 587 | 275 | 157 | 130.8 | 78 |
| ff_cold_rlow_17 | 27.0 | 396 | 3.35 | 8.04 | 90.8 | 607 | 699 | 240 | 170 | 87.2 | 156 |
| ff_hot_rlow_17 | 17.5 | 369 | 2.77 | 6.33 | 106.8 | 521 | 593 | 235 | 116 | 103.6 | 88 |
| ff_cold_rhigh_19 | 32.9 | 289 | 3.58 | 9.20 | 114.4 | 793 | 711 | 437 | 210 | 111.1 | 339 |
| ff_hot_rhigh_19 | 21.1 | 266 | 2.93 | 7.20 | 137.8 | 709 | 607 | 444 | 155 | 134.8 | 275 |
| ff_cold_rlow_19 | 27.8 | 397 | 3.38 | 8.23 | 94.7 | 803 | 718 | 409 | 171 | 91.1 | 351 |
| sf_cold_rhigh_17 | 32.5 | 289 | 3.66 | 8.88 | 117.8 | 579 | 686 | 273 | 240 | 114.5 | 120 |
| sf_hot_rhigh_17 | 20.7 | 267 | 2.97 | 6.98 | 139.8 | 496 | 579 | 280 | 188 | 136.9 | 57 |
| sf_cold_rlow_17 | 27.3 | 398 | 3.43 | 7.95 | 97.9 | 590 | 692 | 245 | 204 | 94.3 | 134 |
| sf_hot_rlow_17 | 17.6 | 371 | 2.81 | 6.25 | 112.3 | 505 | 585 | 239 | 148 | 109.1 | 66 |
| fs_cold_rhigh_17 | 32.9 | 281 | 3.66 | 8.99 | 57.4 | 641 | 750 | 205 | 126 | 54.2 | 170 |
| fs_hot_rhigh_17 | 20.8 | 260 | 2.96 | 7.02 | 78.4 | 557 | 641 | 212 | 65 | 75.5 | 111 |
| fs_cold_rlow_17 | 27.2 | 387 | 3.42 | 7.94 | 38.0 | 654 | 752 | 178 | 90 | 34.6 | 185 |
| fs_hot_rlow_17 | 17.4 | 360 | 2.80 | 6.21 | 51.3 | 568 | 644 | 172 | 23 | 48.2 | 121 |

| Corner | wrong decisions | latest TH (ns) | earliest TH (ns) | clock skew (ps) | energy (fJ) | tap error (mV) |
|---|---|---|---|---|---|---|
| ss_cold_rlow_17 | 0 | 0.897 | 0.473 | 19 | 143 | 0.198 |
| ss_hot_rlow_17 | 0 | 0.784 | 0.462 | 11 | 160 | 0.205 |
| ff_cold_rhigh_17 | 0 | 0.530 | 0.321 | 20 | 142 | 0.212 |
| ff_hot_rhigh_17 | 0 | 0.501 | 0.318 | 11 | 160 | 0.176 |
| ff_cold_rlow_17 | 0 | 0.530 | 0.321 | 20 | 142 | 0.204 |
| ff_hot_rlow_17 | 0 | 0.501 | 0.318 | 11 | 160 | 0.172 |
| ff_cold_rhigh_19 | 0 | 0.405 | 0.267 | 17 | 182 | 0.290 |
| ff_hot_rhigh_19 | 0 | 0.418 | 0.273 | 10 | 203 | 0.256 |
| ff_cold_rlow_19 | 0 | 0.405 | 0.267 | 17 | 182 | 0.291 |
| sf_cold_rhigh_17 | 0 | 0.704 | 0.416 | 24 | 133 | 0.223 |
| sf_hot_rhigh_17 | 0 | 0.583 | 0.382 | 15 | 149 | 0.208 |
| sf_cold_rlow_17 | 0 | 0.704 | 0.416 | 24 | 133 | 0.217 |
| sf_hot_rlow_17 | 0 | 0.583 | 0.382 | 15 | 149 | 0.207 |
| fs_cold_rhigh_17 | 0 | 0.691 | 0.368 | 11 | 152 | 0.197 |
| fs_hot_rhigh_17 | 0 | 0.669 | 0.383 | 6 | 172 | 0.192 |
| fs_cold_rlow_17 | 0 | 0.691 | 0.368 | 11 | 152 | 0.184 |
| fs_hot_rlow_17 | 0 | 0.669 | 0.383 | 6 | 172 | 0.196 |

Every row holds at every crossing corner except comp_energy, a budget at typical only: the
comparator takes 182 fJ at ff, 1.9 V, -40 C and 203 fJ at ff, 1.9 V, 85 C with high resistors,
against 180 fJ (171 fJ at typical in CI). The smallest
margins are the second-stage loads at fs, 85 C with low resistors (23 mV), the first-stage tails
at fs, -40 C with low resistors (34.6 mV at full scale), and the chain's bandwidth at fs, 85 C with
high resistors (260 MHz against the row's 250 MHz). The smallest loop figures are the
common-mode loop's 69.8 deg at fs, -40 C with high resistors, and the V/R loop's 37.9 dB of gain
at sf, -40 C with low resistors.

