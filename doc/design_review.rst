Design review
=============

The plan was reviewed before any design work, and a second reading of the plan against the specification
added three cases (C1 to C3). A review of the first landed macro added S1 to S3, and the search for the third power attempt's failure added S4.
A review of the drawn and cornered macro added S5 to S7, and a reading of the plan changed for S5 and S6
added V1 to V5. The planted faults of the cell and the engine and the engine's flow added F1 to F3. A
measurement of the signed-off macro at the four corners of the supply and temperature range added D1, and
a reading of the plan beyond the specification (the drawn bank, sleep with retention) added W1 to W5. Each
finding is kept below with its severity, what was done and the test or run that covers it. "Pending"
means the covering run exists in CI but the row is not met yet, "later" means the covering part is not
built yet and stands in ``signoff/pending``, and "planned" means the covering part lies beyond the
specification, is not built yet, and has its fix in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 32 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Engine outputs are registered twice, so a read issued at edge N shows its Q at N+2. A compare at
       N+1 meets the previous word and fails every partition.
     - high
     - Two-edge read latency in ``rtl/pitram_cal.sv``. GUARD and the expected word travel with the
       address. CAL_ACT stays high one cycle after the last write.
     - ``function`` at every corner (whole macro); the ``logic`` bench, which also fails a compare
       one edge early or late (25 checks each, tried on a copy during development).
   * - R2
     - A symmetric sense amplifier reads any split of the right sign, so a shortened pulse alone sets no
       threshold and a weak cell stays on VDDL.
     - high
     - Margin mode in ``pitram_sa``: with GUARD = 1 a designed offset against DEXP, the registered
       write-data line, which carries the expected word during calibration reads. The offset is now
       106 mV at ss to 172 mV at ff (see R8).
     - ``delay`` (guard_pass, guard_wrong), ``sa_offset`` (guard_offset_mv), ``function``.
   * - R3
     - Bridge defaults leave the engine blind at 1.08 V and half-drive both header gates.
     - high
     - Bridges in ``cells/pitram.sp`` switch at vdd/2 with a single threshold, drive 0 and vdd, and hold
       each output's reset level while undefined. RST_N is low from t = 0. Every bridge drives a kit buffer.
     - ``function_tt`` and ``function`` (whole macro, every corner).
   * - R4
     - A Q that never moves fails the access ``meas``, which voids the run instead of failing it.
     - high
     - ``scripts/access.py`` prints 10 ns and counts bit errors for a bit that never settles right, and
       has its own tests. cal_cycles is the run's length if CAL_DONE never rises, and errors is 16.
     - ``read``; ``tests/test_access.py``; the sense-timing fault, caught by the guard_band row.
   * - R5
     - About 4,100 PSP devices make each whole-macro run 14 to 28 minutes.
     - high
     - KLU, a 1 ns largest step, looser tolerances and ``.save`` in the whole-macro decks, bench drivers
       and loads cut to one buffer and one inverter. The measured times are in the README. The model
       command runs one ngspice process a seed over its whole grid of 24 points, about 155 s of CPU a
       corner.
     - ``make cpu-time``; the CI run time; the model's own cpu_s figure.
   * - R6
     - The model's held-out comparison carries sampling noise of about 4.5 mV.
     - medium
     - The held-out rail of 0.88 V (VDD 1.08 V) lies inside a grid of 0.75 to 1.35 V, is simulated on the
       fit's own 40 seeds in the same ngspice process, and is refused by the fit. The model's predicted
       mean - 3 sigma of read SNM at 0.88 V has its own project row (model_read_snm_target, 70 mV), which
       the cell-ratio fault moves (F1).
     - ``model`` at every corner (model_read_snm row): 0.18 to 1.19 mV, worst at ss, in ``signoff sim
       signoff/pitram.toml model --corner C`` at each corner (schematic bitcell and header);
       ``tests/test_model.py`` (the fit refuses the held-out point).
   * - R7
     - A swapped header passes every row behind a correct RAIL.
     - medium
     - The whole-macro and core benches print every partition's VVDD. rail_errors counts a partition
       whose RAIL or measured VVDD is wrong.
     - ``function``, ``read``.
   * - R8
     - A delay chain on VDD does not track a cell on VDDL, so a cell that passes the guard read at 1.32 V
       can misread at 1.08 V. The margin read also integrates about twice the split of a normal read,
       because its wordline is open before precharge is released, so with a 28 mV offset a cell with
       4 % of the nominal read current passed it and then split 15 mV in a normal read.
     - medium
     - Margin offset raised to 106 mV at ss (7.5 um branch) and the normal tap moved from D5 to D7, so a
       cell that just passes the margin read splits at least 48 mV (six offset sigmas) at the normal tap.
       The crossing runs hold the margin read at one supply or temperature against a long read at the
       other. On the circuit before S4's fix and after it (the same table to 0.1 mV) 10 of 20 pairs are open: calibration at 1.32 V lets through cells
       that flip at 1.08 V (up to +23.4 mV of threshold at ss), and calibration in the cold cells that flip
       when hot (up to +139.8 mV at ff). That drift was closed by the third attempt, a boosted margin
       read and an underdriven normal read (S6 below).
     - ``delay`` guard_band row (normal over margin split at least 0.45, every corner); ``make
       crossing`` (recorded, results in ``doc/design_notes.rst``).
   * - R9
     - Precharge back on at SAE collapses the split while the latch integrates.
     - low
     - Wordline off and precharge on follow DONE from column 0, through the access flag in
       ``pitram_ctrl``.
     - ``delay``, ``read``.
   * - R10
     - The smallest split is at sf in the cold.
     - low
     - The delay bench runs at all five corners, and the goals and the guard_band row bound the worst
       corner.
     - ``delay`` goals and rows at every corner. Through pitram_ctrl the smallest normal split is at
       ss and sf (about 340 to 355 mV) and the smallest margin split at sf (663 mV).
   * - C1
     - A cell that flips on a long read but has normal read current passes the margin read, because each
       word is read once per pattern.
     - high
     - In a margin read the wordline opens about 1.3 ns (tt) before precharge is released, so the cell is
       read-stressed with its bitlines clamped at VDD before the short split is sensed. The function
       bench's weak cell is this case (lowered threshold on the pull-down of its 1 side), because that
       shift has a window at every corner.
     - ``function`` at every corner (calibration_rails row). With the extracted array and a three-stage
       stress the weak cell escaped at ff (rail_errors 1), so the stress takes five stages, met at all
       five corners in the clean-clone runs of commits 144bf0a and d9783c3. ``make calibrate-raised`` (recorded run with the other
       shift, not run on the present circuit).
   * - C2
     - Leftover data can hide a cell that cannot be written one way on VDDL.
     - high
     - The engine first writes the inverse checkerboard into all partitions together on VDDH (CAL_ALL
       forces every partition's predecode line), so every cell makes both transitions on VDDL.
       Calibration takes 73 cycles with no failing partition and 78 with one.
     - ``logic`` bench (a cell that fails one write direction, both initial states); ``function``.
   * - C3
     - The engine stays clocked after CAL_DONE and is left out of the power and standby budgets.
     - medium
     - The engine gates its own clock off at CAL_DONE and reset reopens it. The power and standby benches
       carry the routed engine (``make flow``, kit cells with one extracted capacitor a net) on their own
       supply, with CAL_DONE set, and add its share to p_mw and i_standby_ua. The flow does not buffer
       Q into the engine, since the 16 input buffers would switch on every read.
     - ``logic`` bench (no gated edge for 20 cycles after CAL_DONE); ``power`` (p_engine_mw) and
       ``standby`` (i_engine_ua).
   * - S1
     - Ten whole-macro runs of about an hour each make CI 87 minutes, and the drawn array and faults add
       more.
     - high
     - The rejected time points are truncation-error rejections under the trtol of 1 that ngspice sets
       for any XSPICE device, and every cell now starts from a set state instead of its metastable point.
       Trapezoidal integration, a raised xtrtol, damped trapezoidal (xmu 0.45) and gear at reltol 5e-3
       each stopped a calibrate bench ("timestep too small", at ss or sf, the last two past 560 ns), so
       the whole-macro decks share gear at reltol 2e-3 in ``benches/macro_options.inc``. Against gear at reltol 1e-4 the
       function bench at tt gives the same errors, cycles and rails, VVDD within 0.03 % and access within
       1.13 %. The bar of 1.5 s of CPU a simulated ns is not met (3.97 s on a loaded machine), and CI took
       106 minutes on commit d9783c3, not 60.
     - ``make options-compare`` and ``make cpu-time`` (figures in the README); the CI run time.
   * - S2
     - The delay bench gave a 15.9 mV margin split at ss against a 27.8 mV offset, yet the calibrate
       bench kept three partitions on VDDL.
     - high
     - The delay bench now runs the macro's own pitram_ctrl: wordline before precharge release, the
       chain started by PRE_N, DONE ending the read. The calibrate bench was right (687 mV at ss).
     - ``delay`` at every corner: split_normal_read, guard_band and precharge_glitches rows, and the
       goals.
   * - S3
     - DONE of column 0 ends every read, so under mismatch a slower column could still be deciding when
       precharge returns.
     - medium
     - Measured, not changed: precharge returns about 980 ps after DONE, and the worst margin from any
       column's latch decision to precharge returning is 884.0 ps over 19 fixed-seed samples at ss,
       -40 C (extracted array, landed circuit). The 20th sample stopped at 58 ns in the bench's clock
       pin buffer ("timestep too small") and is kept as a miss of that run. On the skew branch of S4:
       956.4 ps over 16 samples, four stopped in the bench's pin buffers (kept as misses).
     - ``read`` sense_margin stretch row at ss, nominal only (extracted array); ``make read-mismatch``
       runs the same bench over 20 fixed-seed samples (recorded).
   * - S4
     - The margin read of a nominal cell at ff, 125 C passes only because GUARDR, a dfrbpq_1 output that
       drives 32 branch gates of 7.5 um, is kicked down to 0.74 V while the latches decide. With GUARDR
       held by a buffer, or with the branch gates raised by GUARD through NOR gates, the input device on
       the high bitline, which falls while the latch decides, loses to the branch, and nominal cells fail
       the margin read.
     - high
     - Fixed. The fixed branch is replaced by a skew device beside each input device whose gate a pMOS
       switches onto the bitline that the cell should hold high, so the branch scales with that bitline
       and its kick. GUARD and DEXP meet in NAND gates inside the sense amplifier, so GUARDR drives small
       gates. The designed offset is lower than before (50.75 mV at ss to 145.25 mV at ff) and varies
       more with mismatch (``doc/design_notes.rst``, margin branch).
     - ``sa_full_split`` margin_full_split row (a full split on floating bitlines with a firm GUARD, 40
       samples; CI runs it at tt, the other four corners were run with ``signoff sim``), which the landed branch failed at all five corners in nominal runs;
       planted fault ``tests/faults/fixed_margin_branch.patch``; ``function`` at every corner in CI.
   * - S5
     - Ten whole-macro runs of about an hour (function and calibrate at five corners) take nearly all of
       CI's 88 to 106 minutes against its limit of 120, before the model and the flow join it.
     - high
     - One whole-macro run a corner. The function command finds the corner's weak-cell window, plants
       its middle in the weak cell of the extracted array, and runs reset, calibration, 16 reads of the
       last pattern, 16 writes and 16 reads. The calibration rows read its figures, and the calibrate
       bench is gone. Each run prints its own wall and CPU seconds, CPU per simulated ns and solver
       counts, and signoff runs one job a core.
     - ``function`` at every corner (function_tt, function and the three calibration rows): in the
       clean-clone ``.ci/run`` of commit 9be5071, 78 cycles, no rail, read or word error and the weak
       cell's bit kept at all five corners, 4,736 s for the whole run. Per-corner cost in the README;
       run-time in ``signoff/pending``.
   * - S6
     - A cell calibrated in the cold or at 1.32 V passes the margin read and flips on a normal read when
       hot or at 1.08 V. 10 of the 20 crossing pairs are open, the worst by +139.8 mV (ff, -40 to 125 C).
     - high
     - A harder margin read (the selected wordline on VDD through the stress, V2) and a softer normal read
       (a 0.30 um diode underdrive of the wordline in every normal read, V1), with the normal tap moved
       from D7 to D9. All 20 crossing pairs are below zero, the worst -15.6 mV (ff, -40 to 125 C).
     - ``make crossing`` (schematic, table in ``doc/design_notes.rst``); ``make cold-calibration``
       (whole macro at ff, 1.32 V, -40 C, extracted array, with a weak cell that flips on a normal read
       at 125 C but not at -40 C: its partition ends on VDDH, 78 cycles, every read right);
       ``function`` at every corner in CI (weak_cell_kept, weak_window).
   * - S7
     - Four of the 20 fixed-seed samples of ``make read-mismatch`` stopped with "timestep too small" in
       the bench's pin buffers, so the worst sense margin stood on 16 samples.
     - medium
     - The cause is numerical. ngspice names the first node in matrix order that misses its convergence
       test, and the pin buffers' inner nodes at 0 V come first in the read deck, where the test allows
       only vntol (1 uV by default there). With the pin drivers moved after the core and nothing else
       changed, the stopped samples ran through. The read deck now sets vntol to 10 uV, as the
       whole-macro decks do, and starts every output latch with Q at 0. Sample 14 at -40 C still stops
       (27.90 ns, xbclk.net1) and stays a listed miss.
     - The read bench at ss over 20 fixed-seed samples at -40 C and 125 C (``signoff sim`` with the samples
       of ``make read-mismatch``, extracted array): 39 of the 40 runs, worst sense margin
       952.0 ps at -40 C (19 samples) and 870.1 ps at 125 C (20 samples), access at most 3.03 ns, no bit
       error.
   * - V1
     - A read assist on VDDL alone makes VDDH the weaker read: at ff, 1.32 V, 125 C a cell rejected to
       VDDH would flip there, and the weak-cell window closes. The underdrive also cuts guard_band at ss
       below 0.45 at a fixed tap.
     - high
     - The underdrive works in every normal read on VDDH and VDDL alike, relative to the partition's own
       rail (58 mV under VDDL and 73 mV under VDDH at tt). The weak_cell bench and the function command's
       window search use the product's pitram_wldrv, and the function command prints the window's width.
       The normal tap moved to D9: guard_band 0.502 and split_normal_read 484.7 mV at ss, the worst
       corner. With the 0.80 um diode of D1 it moved on to D11.
     - weak_window row (``function`` at every corner in CI, at least 5 mV); ``delay`` at every corner
       (guard_band, split_normal_read); ``read`` at ss on the extracted array (3.02 ns at -40 C, 3.14 ns
       at 125 C, ``signoff sim`` with ``--at temp=-40,125``).
   * - V2
     - A wordline pulled to VDD in the stress turns the driver's output pMOS on VVDD on backwards and
       pushes over 130 uA from VDD into VDDL.
     - high
     - A 2.0 um boost pMOS from VDD in pitram_wldrv, gated by a NAND of IN and STRESS; the output pMOS on
       VVDD takes its gate from a NAND of IN and STRESSB, so it is off through the stress.
     - ``make boost`` (margin_read at ss and ff, schematic): the wordline 199.98 and 200.5 mV above the
       partition rail, 4.00 and 2.86 fC back into VDDL a margin read; on the circuit of D1 (three column
       leaves extracted) 199.94 and 200.44 mV, 2.84 and 1.82 fC.
   * - V3
     - Merging the runs hardly shortens CI on 8 cores, since every ngspice run has one thread and CI's
       floor is the longest single run.
     - medium
     - Taken as stated: the merge cuts whole-macro CPU and gives each of the five runs its own core, so
       the model and the flow fit beside them. The cost of one run (device count, simulated length) is
       the next lever.
     - Run cost in the README from the clean-clone ``.ci/run`` of commit 9be5071 (five runs of 3,911 to
       4,407 s side by side, 20,267 s of CPU).
   * - V4
     - The weak cell at row 6, column 5 flips only while it holds 0, yet both the last calibration
       pattern (0xAAAA) and row 6's address-unique word (0xC3A5) put a 1 there, so no read after
       calibration touches its weak state.
     - medium
     - The weak cell moved to row 6, column 4, where both words hold 0 (``benches/make_stimulus.py``
       asserts it). The function command prints the cell's stored bit after the last read of its word.
     - ``function`` at every corner: weak_cell_kept row (weak_bit_errors) and calibration_reads;
       ``tests/test_function.py``.
   * - V5
     - 40 pass or fail samples cannot give p^64: 40 of 40 passes still allow a cell failure rate of
       3/40 at 95 %.
     - medium
     - Each sample's margin-read limit is bisected as a pull-down threshold shift (80 fixed-seed samples
       a corner since D1, 40 before), and the mean and sigma give the false-reject probability and p^64,
       with sigma taken at the upper end of its 95 % interval, since a second set of 40 seeds gave
       17.6 mV at ff and 22.2 mV at ss against 26.1 and 34.1 mV.
     - ``make over-rejection`` (table in ``doc/design_notes.rst``, circuit of D1): limit sigma 23.6 to
       30.1 mV (upper ends 27.9 to 35.6 mV), p^64 at least 0.9994 (fs, 125 C), the model's expected
       cell standby within 0.001 uA of all partitions on VDDL.
   * - F1
     - A pull-down sized at the access width (cell ratio 1 instead of 1.67) still meets the
       specification's read SNM row: 66.9 mV at fs and 71.3 mV at ff against 60 mV (``snm_read``, 40
       samples, on a copy), so no locked row catches the slip.
     - medium
     - Project rows hold read SNM 10 mV above the floor, the model's agreement allowance, on the
       transistors (read_snm_target) and on the model's prediction (model_read_snm_target). The planted
       fault ``tests/faults/cell_ratio.patch`` gives 66.9 mV and 67.2 mV at fs, below both.
     - Faults cell_ratio_snm and cell_ratio_model in CI.
   * - F2
     - An engine that takes a failing read's partition from the row bits of the address sets another
       partition's rail and keeps the failing one on VDDL.
     - high
     - The logic bench checks RAIL and every word against its behavioural array with 0 to 4 failing
       partitions. The planted fault ``tests/faults/engine_partition_bits.patch`` fails 22 of its 77
       checks (Icarus, on a copy).
     - Fault on the logic_bench row in CI.
   * - F3
     - The stock flow repairs timing at one corner, so an engine clean at one Liberty corner can miss
       setup at the slow one or hold at the fast one.
     - medium
     - ``flow/config.mk`` gives the flow the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
       together with a 0.1 ns hold margin, and the SDC derates by 5 %. The flow bench prints the worst
       slack of both corners, written by the flow after the final extraction.
     - ``flow`` (flow_setup, flow_hold, flow_violations): 2.64 ns setup (slow), 0.077 ns hold (fast),
       no DRC marker, in ``make flow``.
   * - D1
     - A weak cell escapes on the diagonal of the range: at tt, calibrated at 1.32 V and -40 C, the
       margin read passes it up to -337.5 mV of pull-down threshold shift, and used at 1.08 V and 125 C
       the long read flips it from -335.9 mV. The crossing table changed one variable at a time and
       missed it.
     - high
     - ``make crossing`` runs every ordered pair among the four corners of the range (60 pairs), takes
       each window from the unfavourable ends of its brackets, and fails at -10 mV or above. The
       underdrive diode grew from 0.30 to 0.80 um and the normal tap moved from D9 to D11. All 60 pairs
       are below -10 mV, the worst -18.8 mV (tt, 1.32 V and -40 C to 1.08 V and 125 C).
     - ``make crossing`` (table in ``doc/design_notes.rst``, attempt 4); ``delay`` at every corner in CI
       (guard_band, split_normal_read); ``function`` at every corner in CI (weak_window);
       ``make over-rejection`` and ``make boost``.
   * - W1
     - With the row slice's gates on a switched rail in sleep, each wordline driver's output pMOS on VVDD
       turns on as its gate falls with that rail (about 100 uA a row at ff), and a boost on VDD reopens
       the V2 path into VDDL.
     - high
     - Planned: each row's inverter and gate NANDs stay on the always-on VDD with STR and STRB forced low
       in sleep, so the output nMOS holds the wordline; the decoder's outputs on the switched rail are a
       firm 0. The row slice is to keep those devices on a VDD net of their own.
     - planned: the row slice and sleep are not built yet.
   * - W2
     - A Q keeper on VDD powers the periphery through pitram_dout's output pMOS and holds the switched
       rail up, or, made weaker, loses the bit; at wake the SR latch comes up random.
     - high
     - Planned: 16 always-on Q latches, closed from sleep entry until the first read after wake; no
       always-on device holds a node that a switched device drives.
     - planned: sleep is not built yet.
   * - W3
     - Nothing always-on holds the sleep state or resets the switched flops: a SLEEP flop on the switched
       rail loses its state, pitram_ctrl's flops wake unreset and may fire a write, and a write sampled
       with SLEEP is lost.
     - high
     - Planned: an always-on sleep flop with its own clock buffer, a power-good hold that keeps
       pitram_ctrl's access flops and the engine in reset until their rails are up across one clock
       edge, and SLEEP taken only at an edge with CE low.
     - planned: sleep is not built yet.
   * - W4
     - The diagonal bar was unmet (D1) while the plan marked the guard band done and would have drawn the
       row slice around devices that must then change.
     - high
     - The guard band was reopened and closed before any periphery was drawn (attempt 4 in
       ``doc/design_notes.rst``), with guard_band, split_normal_read, the weak-cell window, power, read
       access and the false-reject probability rerun on the changed circuit; the column slice was drawn
       after it.
     - As D1; ``power`` and ``read`` in CI; ``make read-mismatch``.
   * - W5
     - In a 100 ns sleep only leakage discharges the switched rail, so retention and current rows would
       test a periphery that is still powered; and a bank listed only in a configuration of kind models
       gets no DRC or LVS.
     - medium
     - Planned: an always-on nMOS discharges the switched rail in sleep, and the sleep bench fails unless
       that rail reads below 0.1 V before the current is taken; the bank gets its own configuration of
       kind analog. Each drawn column leaf already has its own configuration of kind analog with DRC,
       LVS and one row (``signoff/pitram_precharge.toml``, ``pitram_writedrv.toml``, ``pitram_sa.toml``,
       ``pitram_dout.toml``).
     - planned for sleep and the bank; the leaves' configurations run in CI.
