Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases through it by hand.
Nothing was simulated at that stage. Each serious finding has a bench or test that covers it. The
second table holds cases from a later reading of the plan.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. With a fixed IBIAS mirrored into the first-stage tails, A1 = gm R1 follows res_high_po and
       gm/Id together, and the chain gain falls to about 13.6 at ff_hot.
     - serious
     - The V/R loop in ``nesaf_bias`` holds I_tail R1 at a fixed 0.45 V taken from VRB, VCM2 is a fixed
       drop below VDD2, and the typical gains are set from the 85 C corners.
     - ``chain`` at every corner, printing a1 and a2 apart; ``replica`` for the new loop's margin.
   * - R2. A replica bench that breaks the loop with an L/C at the OTA output drives the 126 pfet gates
       from the source and reads about 10 deg where the loop has far more.
     - serious
     - Each loop is opened at its OTA's input gate (ports RS/FS and RO/FB, tied in the core) with a
       double-injection probe, every real load in place.
     - ``replica`` at every corner, with a supply-ramp start-up.
   * - R3. Sized by a plain Pelgrom constant, the first pairs and the comparator pair have far more
       mismatch in the PDK than budgeted.
     - serious
     - ``scripts/budget.py`` evaluates the PDK's own mismatch expressions. First pairs 8/0.23,
       comparator pair 3/0.15, loads 1.41 um wide or more.
     - ``tests/test_budget.py`` (the PDK factor at known sizes); ``offset`` prints the parts
       off1_mv, off2_mv and offc_mv beside the total.
   * - R4. A 15-slice SPICE section can't use the drawn array, and a slow ramp over many comparators
       would blow the CI time.
     - serious
     - ``offset`` takes the whole first array, second stages on the middle paths and one comparator,
       with a bisection in one run. The ramp's run time is recorded.
     - Run times of ``offset`` and ``ramp`` in the CI log and in the README.
   * - R5. The 50 ohm sources compress the string, so the real T_63 lies inside its nominal value and
       a chain biased at the nominal input measures a stage far from balance.
     - serious
     - ``chain`` finds each path's second-stage zero crossing by a DC sweep first and fails where
       there is none.
     - ``chain`` at T_1, T_32 and T_63.
   * - R6. Thresholds for the model from the first array alone leave out a quarter of the offset
       variance.
     - moderate
     - The sndr command sweeps the array with its second stages and adds each comparator's own
       offset.
     - ``sndr`` at ss_hot with five mismatch samples, through ``scripts/block_runs.py``.
   * - R7. A 2 kohm string drops 13.7 mV in each source.
     - minor
     - 70 units of about 100 ohm (7.1 kohm), MIM decoupling at the ends and the centre.
     - ``tap``, and the ladder's DC taps.
   * - R8. Encoder timing depends on the TH window.
     - minor
     - The encoder's constraints use the window that the ramp bench measures.
     - Rows ramp_th_valid and ramp_th_hold now; the flow's slack once the encoder exists.
   * - R9. First and second stages shared a supply, so block power could not be split.
     - minor
     - Separate VDD1 and VDD2 pins.
     - ``ramp`` prints p_pre1_mw and p_pre2_mw from their own sources.
   * - R10. Open-ended dummies pull T_1 and T_63 inward by 2 to 3 mV.
     - minor
     - A termination resistor at each end of the averaging line.
     - ``chain`` thresholds at T_1 and T_63.
   * - R11. The first array had no power margin and the comparators none for the clock driver.
     - minor
     - 14.5 mW for the array and 180 fJ a decision.
     - ``ramp`` power figures.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - TH read at the falling edge hides a slow comparator. If TH settles 3 ns after the edge at a
       slow corner, the ramp still reads correct codes and the flow, told 1.5 ns, still shows slack,
       but the encoder captures wrong data.
     - serious
     - The ramp bench measures the latest and the earliest TH change after the comparators' rising
       clock edge at every corner, and two rows hold them to the window that the encoder's
       constraints use (valid by 1.5 ns, held for 0.2 ns). The case held: the first ramp at ff_hot
       read 0.178 ns for the earliest change. TH now has its wire estimate and a minimum-size
       driver. The CI run of commit 0f5801a (schematic) reads 0.28 ns at ff_hot and 0.74 ns for
       the latest change at ss_cold.
     - Rows ramp_th_valid and ramp_th_hold (``ramp`` at every corner, schematic).
   * - R12. A 60.5 MHz sine through the whole core on transistors loses 6.3 dB (tt) and 6.8 dB
       (ss_hot) of SNDR against an ideal quantiser on the same samples, too much for the SNDR row
       once the model carries it.
     - serious
     - The loss was a hysteresis of about one LSB at the quarter-scale thresholds. The first
       stage's gate-drain charge pushed each pair of taps t(j), t(-j) apart whenever the input
       passed. A 1 pF MIM now sits between each such pair in ``nesaf_ladder``. A project row holds
       the transistor sine within 3 dB of the ideal quantiser at tt and ss_hot.
     - ``sine`` at tt and ss_hot, row sine_loss; figures and their runs in the README.
   * - R13. Once the first array has a layout key its devices are renumbered, so a bench that reads
       ``@m.xcore.xpre1.xs35.xm5...`` errors and the chain rows get no value.
     - serious
     - The chain bench instantiates the chain's blocks itself and reads the first stage's margins
       from node voltages (the tail nodes xs{k}.sa and xs{k}.sb, which the layout labels in its
       top cell, the outputs, gates and NB1), with vdsat from kit devices on the bench side.
       Device parameters are read only in the second stages, which are not drawn.
     - ``chain`` at every corner on the extracted array (rows chain_gain, chain_bw and the seven
       chain_m rows).
   * - R14. CI time with the extracted array and the faults phase in series.
     - serious
     - Every bench solves with KLU. The chain bench loads each second stage with the input stage
       of a comparator in reset, so no DC point carries the output latches (7 to 8 minutes a
       corner became under 4). The offset bench sweeps in 8 mV steps, brackets the comparator's
       bisection at the second stage's own crossing +-3 mV and takes one decision a transient,
       from the operating point to 5.1 ns with steps of up to 200 ps, about one minute a sample.
       The ramp bounds its step at 100 ps (23.5 instead of 35 minutes at tt, the same codes) and
       the sine at 200 ps with reltol 3e-4 (13.7 minutes at ss_hot). The sine's rows come first
       among the project's rows, because signoff starts runs in row order. The chain finds its
       thresholds in 4 mV steps and the first array's own offset sweeps in 10 mV steps. The
       circuit fault is aimed at chain_gain and the layout fault at LVS.
     - Bench times in the CI log, listed in the README.
   * - R15. Each extracted finger has its own mismatch draw, and narrow fingers raise the PDK's
       factor, so a split input pair has more offset than the budget took.
     - serious
     - Two fingers of 4/0.23 for each input device and two of 10/0.5 for each tail, never
       narrower than 4 um. The slice's schematic has one device a finger, so it carries the same
       draws as the extracted array. ``scripts/budget.py`` takes finger width and count. The
       second stage's pair grew to 5.5/0.33 to take the second stage's part under its allowance.
     - ``tests/test_budget.py`` (two and four fingers); row pre1_offset_sigma1 in
       ``signoff/pre1_array.toml`` on the extracted array; ``offset`` at every corner with the
       extracted array.
   * - R16. At the crossings both bias loops broke: the replica loop had -2.1 dB of DC gain at sf,
       1.7 V, -40 C, the V/R loop 56.8 deg at ff, 1.9 V, -40 C, and the first-stage tails 31 mV
       of headroom at ss, -40 C with low resistors.
     - serious
     - A low-Vt 8/4 mirror and 4/1 inputs in the common-mode amplifier, a 1.5 kohm res_high_po in
       series with the V/R loop's capacitor, and 20/0.5 tails. Headroom rows hold every device
       class above zero at the balanced and the fully steered slices.
     - ``make crossings`` (``doc/crossings.md``), rows replica_pm and the chain_m rows in CI.
   * - R17. The TH window is measured from CK, but the encoder is clocked from CLK.
     - minor
     - The encoder's constraints take TH from the rising CLK edge at the core's pin, as input
       delays of at most 1.8 ns and at least 0.35 ns, which hold the CLK-to-CK delay (0.216 ns
       at tt in the ramp's block runs) and the window from CK. The ramp measures the window from
       CLK itself.
     - ``ramp`` at every corner, rows ramp_th_valid_clk and ramp_th_hold_clk; ``flow`` slack at
       the slow, cold and fast views.
   * - R18. At ss_hot the chain's bandwidth leaves about 9 fF on each first-stage output beyond its
       8 fF estimate.
     - minor
     - The drawn outputs carry 14.6 fF each, 2.9 fF of it to the other output, inside that room,
       but the chain then read 239 MHz at ss_hot with the larger second-stage pair. The loads
       went from 8 to 7 kohm, with the tails following through the V/R loop.
     - ``signoff run signoff/pre1_array.toml`` (pex) and ``chain`` on the extracted array.
   * - R19. An encoder bench around the model needs TH, not Gray.
     - minor
     - ``nesaf_model`` gives TH[63:1], and ``nesaf_adc`` joins it to ``rtl/nesaf_encoder.sv`` for the
       D word that a chip's simulation reads. ``make model`` prints the model's D words.
     - ``encoder`` runs its testbench around ``nesaf_adc``.
   * - The drawn array's gate tracks put each tap beside VINP and not VINN, so a full-scale step
       put a common charge into the string, and the extracted tap error read 9.5 mV at ss_hot.
     - serious
     - The tracks and risers now run INP, REFA, REFB, INN, and each tap lies beside VINP in one
       slice and beside VINN in its mirror slice.
     - ``tap`` at every corner on the extracted array.
   * - The first array's supply bands were checked only by sheet-resistance arithmetic, because
       the array is extracted with capacitance only. Extracted with resistance and fed at the
       left end, VSS rose by 18 mV under the far tails and VDD1 fell by 18 mV, and path 32's
       output common mode rose by 78 mV from the lost tail current (scratch Magic extraction of
       commit 5cecadb, operating point at tt).
     - serious
     - Both bands also run on metal5 with via4 along each slice, and both are labelled at the
       array's centre, where the core joins them. The spread of the 63 output common modes is
       5.1 mV at tt (``signoff sim signoff/pre1_rails.toml rails --corner tt``, commit c600e6c).
     - Row rails_cm_spread in ``signoff/pre1_rails.toml``, on the array extracted with
       resistance at every corner.
   * - The offset bench's decisions followed the time step. Its nodeset left the comparator's
       output latch metastable after gmin stepping, and at the default reltol the mismatched
       path turned common-mode step errors into differential ones, so a 200 ps bound moved the
       threshold of tt sample 1 by 0.19 mV against 20 ps.
     - serious
     - The latch is held by ``.ic`` on Q and QB, and the bench runs at reltol 1e-4. The
       threshold is then the same for 5 ps to 200 ps steps at tt and within 0.05 mV of a 5 ps,
       1e-5 run at ss_cold (scratch decks from ``signoff sim``, sample 1).
     - ``offset`` at every corner, rows offset_sigma and its parts.
   * - The sine bench's codes followed the step bound as well. At the default reltol, two to four
       of the 64 codes at ss_hot changed by one between bounds of 50, 100 and 200 ps, and the loss
       read 2.14 to 2.63 dB.
     - serious
     - The sine runs at reltol 3e-4, where 200 ps gave the same codes as 50 and 200 ps at 1e-4
       (loss 2.85 dB at ss_hot, ``signoff sim``).
     - ``sine`` at tt and ss_hot, row sine_loss.
   * - R21. The model would miss the large-signal part of the Nyquist error. At ss_hot the
       transistor sine lost 2.85 dB against the ideal quantiser, about 0.086 LSB² of excess error,
       and poles with one aperture only scale and shift a tone, so such a model could read up to
       2 dB more SNDR than the transistors while its codes agree within one.
     - serious
     - ``scripts/block_runs.py`` runs the ladder, array and second stages (no latches) under the
       Nyquist sine and takes each path's threshold shift on rising and on falling input, less
       what the poles and tau_k give, as a shift per unit slope (dyn_rise_k, dyn_fall_k). A slow
       input then sees the static threshold and a Nyquist input the transistors' one. A project
       row holds the model's excess error within 0.02 LSB² of the transistors' at tt and ss_hot.
     - ``sine`` at tt and ss_hot, rows sine_code_diff and sine_excess_agreement.
   * - R22. The sampling instant could not be resolved by one decision a comparator, and the plan
       took it from CK while the model samples at CLK, 0.215 ns earlier at tt. ``comp`` printed
       clk_to_ck_ns in seconds.
     - serious
     - t_s is measured in equivalent time with ``nesaf_clkdrv`` and all 63 comparators in the run:
       each cycle a segment at the Nyquist slope crosses the comparators' inputs 2 ps later, rising
       and falling in turn, so that each comparator's own offset cancels. The model samples path k
       at t_r + t_s - tau_k from the CLK edge. ``comp`` prints clk_to_ck_ns in nanoseconds.
     - The sine's code agreement with no fitted delay (row sine_code_diff).
   * - R23. The ramp's agreement row cannot fail. Every ramp sample sits 0.25 LSB from a nominal
       threshold, so model_code_diff of at most one holds for a model one or two samples late or
       with no corner data at all.
     - serious
     - The ramp counts the samples whose codes differ at all, aligned by clock edge and leaving out
       only samples within 1 mV of a DC threshold, and a project row holds the count at 0 at every
       corner. The ramp also runs the encoder's RTL on the transistors' TH through d_cosim and
       counts the Gray words that differ from the Gray code of the count of ones of the same
       sample (encoder_errors, at most 0).
     - ``ramp`` at every corner, rows ramp_code_diff_samples and ramp_encoder_errors.
   * - R24. The sndr bench's runs gave no delays, aperture or second pole, and the encoder bench has
       no corner, so a model that stops on a missing name could not run there.
     - serious
     - One script makes every block run that the model reads and is shared by the ramp, sine and
       sndr benches, each at its own corner and sample. The model stops with ``$fatal`` on a
       missing, repeated, unknown or unparsed name. ``tests/cases/model_tt.params`` comes from the
       script at tt for the benches that have no corner.
     - ``tests/test_model.py`` (a missing name and a garbled value stop the run);
       ``block_runs.log`` lists each run with its time in every bench's folder.
   * - R25. The CI budget was already spent: the README's parts added up to 62.4 minutes against
       the 58.7 that it stated, and the sine and a model fault add runs.
     - serious
     - Bench minutes and peak memory in the README, the block runs one after another after each
       whole-core transient (about 4.5 minutes and 1.6 GB at tt), the thresholds swept in 4 mV steps, the model's
       fault aimed at the chain bench, and ``make test`` running at most seven runs of
       ``signoff/nesaf.toml`` at once, which by signoff's row order never puts the ramps (3.3 GB
       each) beside the sines, with the first array's configurations beside it.
     - The CI run's times and memory in the README.
   * - R37. The offset headline's first-stage part lay below the drawn array's own sigma1, and the
       tap row named no delay after the step.
     - moderate
     - Plan with the array's sigma1; name the tap bench's 4 ns.
     - README and datasheet.

The logic
---------

A later reading of the plan for the encoder, its flow and its place in the ramp found cases where
the tools fail without a word. Each has a bench that would fail on it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26. The Icarus side of d_cosim keeps each port's value in one 32-bit word, so a port of
       63 or 65 bits wraps onto its low bits with matching counts and no warning.
     - serious
     - The wrapper ``rtl/nesaf_encoder_cosim.sv`` has no port wider than 32 bits (clk, rst_n,
       th_low[32:1], th_high[63:33], d[5:0]), and the SPICE side lists each port most
       significant bit first. The ramp fails on any d_cosim warning about ports or loading.
     - ``encoder``: a short d_cosim deck drives 72 known TH words through the wrapper
       (cosim_failures, row encoder_cosim).
   * - R27. With adc_bridge's default levels a 100 ps CLK edge reaches Icarus as 1, x, 0, which is
       two negedges, so a register on the falling edge loads twice and the latency drops a cycle.
     - serious
     - Every adc_bridge has in_low = in_high = vddd/2 and 1 ps delays, and d_cosim's own delay is
       1 ps. The encoder also holds its Gray word on the rising edge between the two falling-edge
       registers, so a fall through x loads the same values twice.
     - ``encoder`` drives six CLK edges through x (row encoder_bench); ``ramp`` encoder_errors.
   * - R28. TH timed from the falling edge would be checked against the wrong edges.
     - serious
     - The SDC sets TH's input delays on the rising CLK edge that launches it (-max 1.8 ns,
       -min 0.35 ns), and the ramp measures the latest and earliest TH change from the rising
       CLK edge at the core's pin.
     - ``ramp`` at every corner, rows ramp_th_valid_clk and ramp_th_hold_clk; ``flow`` slack.
   * - R29. The ramp stopped at the last word's update, so code 63 was seen twice only.
     - serious
     - The transient runs to 1052 ns, past the last decision plus 2.5 periods. Each of the 128
       words is read 2 periods after its rising CLK edge, midway between D's updates, and a run
       too short to hold the last word stops the bench.
     - ``ramp`` encoder_errors at every corner.
   * - R30. Only the RTL was simulated, so a synthesis slip or a difference between read_slang
       and Icarus would pass.
     - serious
     - The flow bench reruns the encoder's ramp, bubble and reset cases on its own 6_final.v with
       the kit's functional cell models. The kit's flip-flop primitives go to x on a clock through
       x, so the six x-edge words are printed apart there and left out of the gate-level rows.
     - ``flow``, rows flow_gate_failures and flow_gate_unknowns.
   * - R31. CI took 119.7 minutes on another host of the same kind against 64.5 here, 19 s under
       the hard limit, before the logic was added.
     - serious
     - The encoder's 63 flip-flops on TH gave way to the routed encoder's port buffers, the load
       that the encoder really puts there. The ramp runs d_cosim in a second, digital run on its
       saved waveforms, because inside the transistor run it added about half as many time steps
       again. The offset bench searches a grid from its middle out, five transients a sample
       instead of eight, with the same offsets on twelve samples. The sine has a configuration of
       its own that starts with the ramps, and the first array's configurations run beside it one
       run at a time. ``.ci/run`` of commit dedd2cb took 47.5 minutes here, with 18,271 MiB at
       most in use.
     - The README's CI time and its parts.

Beyond the specification
------------------------

A reading of the plan for the drawn signal path, the power-down mode and the encoder's tolerance
of sparkles, against the landed design. R32 and R35 are covered by the second stage's drawing and
its row; R33, R34 and the power-down part of R36 belong to the comparator row and the power-down
mode, which are not built yet, and stay in ``signoff/pending`` until they are.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32. The O lines leave the first array 29 to 41 um up each slice. Routed down through the
       VSS strap and the 44 um tap channel they are about 76 um of metal3, 7 to 11 fF a node,
       and the chain at ss_hot (261 MHz) has about 4 fF of room above 250 MHz.
     - serious
     - The second-stage row sits above the first array instead, and each slice's output risers
       run straight up on metal3 through a gap in the VDD1 band to the array's top edge, where
       the second stage takes them: the same exit for every path. R1 and the second stage's
       loads were chosen with the exit and the drawn second stage in place.
     - ``chain`` at every corner, rows chain_bw and chain_bw_margin (275 MHz), with the first
       array and the second stage extracted.
   * - R33. With capacitance-only extraction CK and CKB are single nodes, so comp_skew cannot
       fail, however narrow the spine.
     - serious
     - The comparator row's own configuration extracts with wiring resistance, CK labelled at the
       driver, with a layout fault that narrows the spine. The second-stage row's configuration
       already extracts with resistance, so that its bands' drops reach pre2_cm_spread.
     - Not built: the comparator row (``signoff/pending``). ``signoff/pre2_array.toml`` for the
       second stage.
   * - R34. In power-down PV floats on about 2.3 pF and keeps four 8/1 pfets at 66 uA.
     - serious
     - PV and MIR pulled to VDD2 and NBC to VSS in power-down; the pd bench settles with PD low
       before raising it.
     - Not built: the power-down mode (``signoff/pending``).
   * - R35. With whole arrays as the listed cells, the per-path benches would run schematics
       stripped of their wire loads or carry whole arrays, about 1.6 GB more a run.
     - serious
     - The second stage is a 12 um pitch cell, the listed leaf, extracted in every bench;
       ``nesaf_core`` instantiates it 66 times (63 paths, the replica and two dummies), and its
       row is placed by ``layout/nesaf_pre2_array.tcl`` and judged in ``signoff/pre2_array.toml``.
       The replica left ``nesaf_cmbias`` and is one more instance of the cell.
     - ``signoff/pre2_array.toml`` (DRC, LVS, pre2_cm_spread, a layout fault); every bench's
       time and memory in the README.
   * - R36. The main configuration was 96 % packed, and power-down's benches with a wake run
       inside every block run would add about 38 CPU-minutes.
     - serious
     - The second stage's row adds one configuration of about a minute, run beside the main one;
       the power-down benches are costed when they are built.
     - The README's CI time and its parts. The power-down part: not built (``signoff/pending``).
