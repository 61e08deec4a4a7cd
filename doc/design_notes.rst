Design notes
============

Each entry is a design failure met on the way to the first working macro, with its cause and its fix. All
runs were schematic simulations at the typical corner unless the entry says otherwise.

Bitcell
-------

- **Write margin short in the cold.** The first cell had its pull-up at 0.15/0.13 um. Its write margin on
  VDDL at VDD 1.08 V was 248 mV at 27 C and 220 mV at -40 C with no mismatch, which left about 160 mV at
  mean - 3 sigma and little room for the sf skew. The pull-up was lengthened to 0.18 um, which added about
  28 mV of write margin for 2.5 mV of read SNM.
- **Lost weak-cell flag.** The first weak_cell deck printed flips_vddl after both transients, and each
  ``tran`` opens a new plot, so the first flag was gone. Each flag is now printed right after its own
  analysis.
- **No weak-cell window in the cold.** The first calibrate bench raised the threshold of the pull-down
  on the cell's 0 side. At ss and sf (-40 C, VDDL 0.88 V) the cell held on VDDL up to a 0.8 V shift:
  with its pull-down nearly off the node is lifted only through the access device, which stops short of
  the other inverter's trip point, so no shift flips it on VDDL and holds it on VDDH. A lowered
  threshold on the pull-down of the 1 side flips the cell through its read bump and has a window at
  every corner (``scripts/weak_window.py``, schematic): tt -423 to -398 mV, ss -529 to -492, ff -273 to
  -256, sf -519 to -489, fs -287 to -256. The raised shift's windows are tt 434 to 506 mV, ff 371 to 434,
  fs 309 to 387. The calibrate bench now uses the lowered shift, and the raised one is the recorded run
  ``make calibrate-raised``. The ff and fs windows were found with the ss header's resistor and
  capacitor corners, which the bitcell does not use.
- **Negative zero.** ``scripts/snm.py`` printed -0.00 for a monostable cell. It now prints 0.00.

Column
------

- **SAE too late.** The first chain (taps 4 and 8, a weak 1.5/3 um SAE driver) put SAE 560 ps after
  START, for a 550 mV split at tt. The driver was enlarged, and a NAND of START and the selected odd tap
  replaced the AOI, NOR and two-buffer path.
- **One-sided margin offset.** The designed offset measured 67 mV for DEXP = 1 and 51 mV for DEXP = 0,
  because the falling MID node kicked down the gate of the branch driven by a small inverter. Both branch
  gates now come from equal inverters, and the offset is 37 to 42 mV either way.
- **Offset sigma of 31 mV.** With an input pair of 1.6/0.26 um, latch nMOS of 0.8/0.13 um and a 2 um tail,
  the offset sigma over 40 samples was 31 mV against 12 mV. With the inputs near VDD the pair runs at a
  gm/ID near 2 and falls into triode, so the latch nMOS set the offset. Larger latch nMOS (3.0/0.60), a
  larger pair (3.0/0.30), a weaker tail (0.4 um) and larger latch pMOS give 8.1 mV.
- **No operating point at ss.** The delay bench's operating point went to NaN at ss and -40 C with
  the dense solver and reltol = 1e-4. With KLU at the same tolerance it converges. At ss the splits are
  then 52 mV (normal tap) and 15.9 mV (short tap), short of the 72 mV goal and of the 28 mV margin
  offset, so the taps must track the cell better (a corner item, listed as pending).
- **Taps retuned.** The larger sense amplifier loads the bitlines more and its weaker tail lightens SAE,
  so stage 1 of the chain went to L 0.55 um.
- **Delay bench against the wrong start.** The first delay bench released precharge and opened the
  wordline together at ACT, and started the chain at ACT. The macro starts it at PRE_N, and in a margin
  read the wordline has been open for about 0.9 ns before release. With pitram_ctrl, the row decoder and
  the full strobe loads in the bench, the splits at ss are 359 mV (normal) and 687 mV (short) instead of
  52 and 15.9 mV. The calibrate bench was right, and both delay goals hold at all five corners
  (schematic, ``delay`` at each corner).
- **Margin read no stricter than a normal read.** Because the wordline is already open when precharge
  is released, the margin read integrates about twice the split of a normal read (687 against 359 mV at
  ss). With the 28 mV offset of the first cut, a cell with 4 % of the nominal read current passed the
  margin read and then split about 15 mV in a normal read, against a sense-amplifier offset sigma of
  8 mV. No tap change fixes that, because the fixed path from PRE_N to SAEG takes about 820 ps at ss. The
  margin branch went from 1.3 um to 7.5 um (offset 106 mV at ss, 135 mV at tt) and the normal tap from
  D5 to D7 (ratio of normal to margin split 0.52 at ss). A cell that just passes the margin read now
  splits at least 48 mV at the normal tap, six offset sigmas. The guard_band row holds that ratio at 0.45
  or more at every corner.
- **Sense taps set little of SAE.** Taking both taps from the first chain stage (the planted
  sense-timing fault) lowers the nominal normal split only from 693 to 575 mV at tt and from 359 to
  231 mV at ss, because the fixed path from PRE_N to SAEG sets most of the strobe time. No split row
  catches it. It lowers the ratio of normal to margin split at ss from 0.52 to 0.41, which the
  guard_band row catches.
- **Weak cell escaping at ff.** In the clean-clone CI run of this state (extracted array, three-stage
  stress of about 0.9 ns), calibrate at ff kept the weak cell's partition on VDDL (73 cycles, rail_errors
  1), while tt, ss, sf and fs moved it to VDDH (78 cycles). The ff window is 17 mV wide (-273.4 to
  -256.2 mV, cell bench on the schematic bitcell) and the margin read is a little weaker than a long
  read (the crossing runs), so the middle of the window escaped once the array was extracted. The
  stress now takes five delay stages instead of three. The CI run's calibrate deck at ff with that
  change, cut at 370 ns, moved partition 1 to VDDH (RAIL1 and VVDD1 at 1.32 V at 365 ns). The five-corner
  run with the change is the next CI run.
- **Read end under mismatch.** DONE of column 0 ends every read, but at ss precharge returns about 980 ps
  after DONE. Over 20 mismatch samples at ss the worst time from any column's latch deciding to
  precharge returning was 979 ps (extracted array, ``read --samples 20`` at ss, first taps and margin
  offset), so no completion tree was added. ``make read-mismatch`` on the landed circuit (extracted array,
  ss, 1.08 V, -40 C) gives 884.0 ps at worst (sample 2) and 1,092.6 ps with no mismatch. Sample 11 of the
  20 stopped at 58 ns with "timestep too small" at an internal node of the bench's clock pin buffer
  (xbclk.net1), so 19 samples decide the figure; the stop is a miss of that run and is kept.
  On the skew branch of S4 (commit 10cf20f) ``make read-mismatch`` gives 956.4 ps at worst (sample 8)
  and 1,025.9 ps with no mismatch, over 16 samples: samples 4, 5, 15 and 16 stopped with "timestep too
  small" between 27 and 68 ns, at internal nodes of the bench's pin buffers (xbrst.net1, xbclk.net1,
  xbselh0.net1). They are kept as misses of that run; their cause was not looked into.
- **Control-language traps.** In ngspice's control language ``<`` and ``>`` redirect output, so ``lt``
  and ``gt`` are used, and vectors made by ``let`` vanish with each ``tran``, so the offset search keeps its
  state in the ``const`` plot.

Header
------

- **Inverted gate polarity.** The first header drove each switch gate through one inverter after its
  break-before-make NAND, which turned the selected switch off. The NAND output is already the active-low
  gate, so it now goes through two inverters. This was found by reading the netlist before simulation.

Whole macro
-----------

- **Run time.** The first core run of 62 ns took 175 s (tt, one thread): 1,467 time points at about 7
  Newton iterations each, with about 27 ms per iteration spent loading the PSP devices. The array alone
  converges in 3 iterations a point. KLU, a 1 ns largest step, ``trtol = 20`` and looser absolute
  tolerances cut the iterations by about 40 %. The device count, not the matrix, sets the time.
- **Timestep too small.** The core read at -40 C and the standby run at ff and 125 C stopped with
  "timestep too small" under trapezoidal integration. Gear integration fixed both, at about 20 % more run
  time.
- **Timestep too small in the power and calibrate decks.** The power bench with the engine's gates
  stopped at 15.6 ns at tt with Gear at default tolerances, and at 26.2 ns with the whole-macro options
  (``trtol = 20``, ``reltol = 2e-3``, ``abstol = 1e-10``, ``vntol = 1e-5``), each time at a node that
  does not move (selh0). The calibrate deck stopped at 5.3 ns at ff. Both ran through with
  ``reltol = 1e-3`` (40 ns of power and 30 ns of calibrate checked first), which the two decks now use.
  A longer adc-bridge delay did not help. The failures moved between nodes with small changes, and the
  thread count alone changed the result, so they are numerical.
- **Engine clocked twice.** In the first whole-macro calibrate run at tt every partition ended on VDDH.
  The input bridges switched at vdd/2 - 50 mV and vdd/2 + 50 mV, and an edge between the two is the
  unknown state. Icarus takes both 0 to x and x to 1 as rising edges, so the engine often stepped twice
  on one clock edge. The engine alone under d_cosim with a clock source advanced two steps an edge; with
  one threshold at vdd/2 it matches the Icarus testbench edge for edge.
- **Time reversals.** The wrapper first delayed the engine's outputs by 0.5 ns in Verilog. Icarus had
  then run ahead of ngspice whenever ngspice rejected the step after an output change, and the shim
  printed "time reversal" about 100 times a run, which voids a signoff run. The 0.5 ns is now the
  d_cosim model's own ``delay``, which sits in ngspice's event queue, and a 260 ns run printed none.
- **Precharge glitch on the first margin read.** In the tt run to 260 ns the first margin read after a
  write released precharge with ACT at 0.53 ns and took it back until the stress delay ended at 1.64 ns,
  because GUARDR and WER settle about 0.14 ns after ACT and the stress gate still saw the write. A
  second access flop, ACTREL, now registers CE and "not a margin read" from the flops' inputs on the
  same edge as ACT, and an a21o releases precharge on ACTREL, or on ACT and ACTD3. The delay bench
  counts no extra release at any corner (precharge_glitches row). The stress is about 50 ps shorter at
  tt (0.88 ns).
- **Cells left metastable at the operating point.** The symmetric array has no preferred state, so the
  operating point left every cell at its metastable point (q and qb at 0.44 V on a 0.99 V rail in the
  power bench). The cells drew about 330 uA of crowbar current from VDDL until they all tipped over
  together, and in the power bench that step stopped the run with "timestep too small". The node that
  ngspice named (selh0, then xbselh0.net1) is only the first node in equation order that couples to the
  array. Every bench with the array now starts its cells with ``.ic`` on the extracted storage nets: the
  core benches in the pattern that calibration leaves, the whole macro in the checkerboard, so the
  engine's first pass flips every cell.
- **Control-language max.** ``max(done_high)`` failed because the kit's models define a two-argument
  function ``max``, which hides the vector function. The checks use ``vecmax``.
- **Weak cell never read in its weak state (V4).** In the plan that merged the calibrate and function runs,
  the weak cell sat at row 6, column 5. Its lowered pull-down threshold flips it on a read only while it holds
  0, yet both the last calibration pattern of row 6 (0xAAAA) and its address-unique word (0xC3A5) put a 1
  in bit 5. No read after calibration would have touched its weak state, so the reads would have passed
  with its partition left on VDDL. The cell moved to column 4, where both words hold 0, and
  ``benches/make_stimulus.py`` asserts this. The function command prints the cell's stored bit after the
  last read of its word (weak_cell_kept row).
- **make failed on a fresh clone.** The default target ran the whole-macro benches without the drawn
  array, which only ``make test`` built, and without gdstk, which only ``.ci/run`` installed, so every row
  failed with "there is no file build/layout/pitram_array.gds". ``make`` and ``make test`` now start
  with ``make setup`` (the packages of ``requirements.txt``, the engine, the drawn array), and ``.ci/run``
  goes through the same target.

- **Slower whole-macro runs with the drawn column.** In the clean-clone ``.ci/run`` of commit 7036d66
  (array, precharge, write driver and output latch extracted) the five function runs took 4,680 to
  5,281 s of CPU, 3.64 to 4.11 s a simulated ns, against 3,606 to 4,081 s with the column leaves as
  schematic (commit c40a864), with about as many Newton iterations (158,313 against 157,441 at tt). The
  whole ``.ci/run`` took 6,643 s (111 minutes), over the aim of 100 minutes on 8 cores. The block configurations (the
  array and the four leaves) run after the macro's, while three of the eight cores stand mostly idle
  beside the five function runs; running them beside it is the next step, not yet tried.
- **CI over its limit on the same circuit.** The clean-clone ``.ci/run`` of commit e59ea2e, whose circuit
  and benches are those of 7036d66, exited 0 with SIGNOFF PASS for every configuration, but took about
  7,260 s (121 minutes, from the clone to the exit code), over CI's 120. The five function runs took
  5,207 (fs) to 5,721 s (ss) of wall time, 4.05 to 4.45 s of CPU a simulated ns (4.26 at tt against
  3.95), the macro's rows 5,739 s and its planted faults 1,086 s. The circuit did not change; the same
  runs took about 8 % more CPU on this machine, for a reason not measured. The fix is the one above,
  the block configurations beside the macro's, not yet made.
- **Run time of the planted faults.** In that run the faults took 1,086 s after the rows, more than the
  block configurations (about 310 s). signoff reruns a planted fault's row at every corner with the
  run's jobs shared among the faults, which at 8 jobs and five faults is one job each, so the five
  corners of one fault run one after the other. The sense-timing fault reran the delay bench (230 to
  459 s a corner, 1,083 s in all) and the cell-ratio fault the model bench (216 to 443 s, 1,064 s). Three
  changes, each measured with ``signoff sim signoff/pitram.toml BENCH --corner C`` on a copy of the tree
  with the change, 8 to 11 runs on the 8 cores, against the figures of that ``.ci/run``:

  - The delay bench's gear integration went from reltol 1e-4 to 1e-3 under the same 20 ps largest step:
    145 to 161 s a corner, and 136 to 171 s with the sense-timing fault, against 166 to 242 s. No figure
    moved by 2 % or more at any corner (t_sae_guard_ps +1.8 % at ff, split_normal_mv +0.9 % at tt), and
    the tightest row, guard_band at ss, reads 0.4762 against 0.4753 (at least 0.45). The fault is still
    caught, at 0.155 at ss. A 50 ps largest step halved the time points again but moved split_normal_mv
    by 3.9 % at ss and the guard_band ratio to 0.4890 there, so it was not taken.
  - The model bench's butterflies went from a 2 mV to a 4 mV DC step: 122 to 130 s of CPU a corner
    against 198 s at tt, with every SNM figure within 0.3 mV of the 2 mV run at all five corners
    (read_snm_3sigma_mv 94.77 against 94.81 at fs) and the leakage figures unchanged. With the
    cell-ratio fault it reads 67.18 mV at fs, still under the 70 mV target.
  - ``make signoff`` runs the macro's configuration on 7 jobs and, beside it, the five block
    configurations one after the other on the eighth. The macro's benches other than the function and
    power runs took about 4,700 s of one core in all, so on one job beside the six long runs, and on two
    once the power run has ended, they still end well inside the function runs.

  The clean-clone ``.ci/run`` of commit f81c374, which holds these changes, exited 0 with SIGNOFF PASS
  for every configuration in 6,418 s (107 minutes): set-up 109 s, the macro's rows 5,638 s (the function
  run at ss 5,619 s, 4.37 s of CPU a simulated ns), its planted faults 670 s. The block configurations
  took 1,334 s on their one job, inside the rows. Its delay and model figures equal those of the runs
  above, and every other figure equals that of the run of e59ea2e. The function runs again needed the
  same time points and iterations as at 7036d66, and 6 % more CPU (26,671 s against 25,087 s).
  The clean-clone ``.ci/run`` of commit 6e9cc1e, which changes documents only, gave the same figures and
  SIGNOFF PASS for every configuration in 6,761 s (113 minutes): set-up 139 s, rows 5,978 s (the function
  run at ss 5,954 s, 4.63 s of CPU a simulated ns), faults 650 s. The same work took 6 % more CPU than in
  the run before it, so the 439 s (6 %) left there under CI's 120 minutes is about one such swing. The
  whole-macro run at ss sets it, and the faults and the block configurations no longer add much.

Power row
---------

- **Attempt 2: cells left metastable, then a badly conditioned solve.** Attempt 1 (above) stopped the
  power deck at 65 ns. With the extracted array it stopped at 11.1 ns. The first cause was the cells'
  metastable start (see the whole-macro entries): every cell tipped over together about 11 ns in, and
  while balanced the array drew about 330 uA from VDDL, so the 0.267 mW of the first cut may hold some
  of that current. With every cell set, the deck still stopped 0.3 to 1.2 ns after the first write's
  edge, at 25.6 ns with trapezoidal integration and at 26.2 ns with gear, both at the whole-macro
  tolerances. It ran past the write without the engine's gates, with a 20 ps step limit, or with the
  core numbered ahead of the engine and pin buffers, and stopped on a static engine node when the
  engine was numbered first. Newton failed even at a 1.25e-21 s step, so the linear solve is badly
  conditioned. We suspect the noise node of the kit's PSP model, whose conductance is the inverse of a
  quantity clipped at 1e-40, together with KLU's reuse of its pivot order. Gear at reltol 1e-4 runs the
  deck through on one thread, and it now has that option line of its own: 0.376 mW at tt (0.373 mW core,
  0.003 mW engine estimate, extracted array), over the 0.35 mW row. The same deck and options gave
  0.330 mW on the schematic array with the 1.3 um margin branch and unset cells. Where the extra
  0.046 mW goes is not measured yet, and the row stays open for its third attempt.
- **Attempt 3: margin-read circuits paid for in every access (met, then reverted).** The power deck on the state after
  attempt 2 with the margin-branch pull-ups and the five-stage stress gave 0.406 mW at tt (extracted
  array, ``signoff sim signoff/pitram.toml power --corner tt``). A copy of the deck with one ammeter per
  block class stopped at its first time point with KLU and was still at the operating point after 77
  minutes without it, so the costs were measured on single blocks instead (ngspice at tt, 1.2 V):

  ====================================================================  ==================
  block, event                                                          supply charge
  ====================================================================  ==================
  sense amplifier, one read, first cut (1.3 um branch)                  89 fJ
  sense amplifier, one read, 7.5 um branch, inverters, pull-ups          127 fJ
  same, one DEXP toggle with GUARD low                                   15 fJ
  five dlygate4sd3 stages and the a21o, one access                       217 fJ
  ====================================================================  ==================

  With one branch gate high in a normal read, SAE discharged that branch's MID node into the tail and
  the weak pull-up then recharged it. DEXP follows the write data, so its inverters switched the two
  7.5 um gates at every data change. The stress chain ran from ACT in every access, although only a
  margin read uses it. The branch gates now come from NOR gates that hold both low while GUARD is low
  (99 fJ a read, 2 fJ a DEXP toggle), and the chain runs from a flop of its own, STRESS, that is set only
  for a margin read, on the same edge as ACT. Power at tt: 0.355 mW with the NOR gates, 0.337 mW with
  both changes (0.334 mW core, 0.003 mW engine estimate), under the 0.35 mW row, and the same 0.337 mW in
  a clean-clone ``.ci/run`` of that state (which did not land). The delay bench at tt
  gives a stress of 1,538 ps against 1,568 ps before, since the STRESS flop drives less than ACT, and a
  guard_band ratio of 0.641. The sense amplifier's offsets at tt are 7.69 mV sigma (40 samples) and
  132.3 mV designed, against 7.2 and 134.5 mV before.

  That CI run failed the calibrate bench at ff (1.32 V, 125 C): every partition went to VDDH, CAL_DONE
  rose after 90 cycles, and 11 of the 16 reads after it were wrong. The raw file shows Q reading 0xFFFF or
  0xFFFE in the margin reads of a 0x5555 or 0xAAAA row from the first partition on, so the margin reads of
  nominal cells failed in every column. The function bench at ff read 7 of its 16 words wrong as well, so
  normal reads at ff fail too, while the other four corners met every row. The delay bench (guard_pass 1, stress 1,482 ps) and the
  margin-read deck of the crossing runs at ff, 1.32 V, 125 C passed a nominal cell with the same circuit,
  so the column benches do not show the cause. Both changes were reverted, so the macro is back at
  0.406 mW (``signoff sim signoff/pitram.toml power --corner tt`` on the reverted state) and the row stays
  open after three attempts.

  **Cause of the ff failure.** The calibrate deck at ff was run with both changes, cut at 300 ns, and
  then rerun by ngspice on signoff's netlist with one change at a time, cut at 160 ns, saving column 0's
  sense-amplifier nodes (extracted array, the two changes rebuilt from the description above). The STRESS flop alone read 0x5555 and 0xAAAA in the
  first margin reads and kept every partition on VDDL. The NOR gates alone, and both changes, read 0xFFFF
  and sent partition 0 to VDDH at edge 14, as in CI. The saved nodes show how narrow the landed margin read
  is at ff, 125 C:

  - When precharge lets go, the cell pulls BLB0 from 1.18 V to 0.1 V within 0.4 ns. After SAE rises,
    BL0 falls from 1.30 to 0.83 V while the latch decides, most likely kicked through the gate of the
    input device on BL as its source and drain fall, so that device's current falls as the decision goes
    on.
  - The margin branch on the other side has its gates at VDD and draws from its MID node first. Once
    that charge is gone it pulls SIDE down faster than the input device pulls SIDEB: SIDE passes SIDEB
    0.25 ns after SAE, and the latch turns against the cell.
  - In the landed circuit GUARDR, a dfrbpq_1 output loaded by 32 branch gates of 7.5 um, is kicked from
    1.32 to 0.74 V as the branch nodes fall. That weakens the branch at the right moment, and the
    nominal cell passes. With a buf_8 after the GUARD flop, GUARDR stays above 1.15 V. The landed sense
    amplifier then fails the same margin reads (Q 0xAAAA where the passing runs read 0x5555, partition 0
    to VDDH),
    and so do both changes with the buffer.
  - The NOR gates raise the branch gates with GUARD, about 1 ns after the edge, instead of with the data
    register at 0.3 ns.
    That lifts the floating TAIL to 1.56 V (1.36 V landed) and changes MIDL's discharge. The race tips
    the other way even with the same GUARDR dip.

  The cause of the third attempt's failure is therefore a margin read that passes nominal cells at ff only
  because GUARDR dips. The delay bench does not show this. It carries the same 16 sense amplifiers on
  GUARDR, but its bitlines carry the 8 fF estimate where the extracted array gives 4.3 to 4.7 fF, which
  is a likely reason for a smaller kick there; that was not tested. A margin offset that holds
  with a firm GUARD needs a branch that stays weaker than the input device at a falling bitline, for
  example a narrower branch with a longer MID charge. That redesign changes the guard-band
  rows at every corner and was not made in that attempt. The landed circuit was kept, and the finding is
  S4 in ``doc/design_review.rst``; its fix is the entry "Margin branch (S4)" below.
- **Attempt 4: the margin branch of S4 with the STRESS flop (met).** The skew branch of the entry "Margin
  branch (S4)" keeps its gates at VSS in normal reads, as the NOR gates of attempt 3 did, and DEXP
  switches only the small NAND gates inside each sense amplifier. With the STRESS flop of attempt 3
  rebuilt (a dfrbpq_1 set on ACT's edge for a margin read alone, driving the five delay stages), the
  power deck gave 0.328 mW at tt (0.325 mW core, 0.003 mW engine estimate, extracted array,
  ``signoff sim signoff/pitram.toml power --corner tt``, one thread), under the 0.35 mW row. The delay
  bench gives a stress of 1,539 ps at tt (1,568 ps from ACT) and no extra precharge release at any corner.

Margin branch (S4)
------------------

- **The landed sense amplifier reads a full split wrong with a firm GUARD.** ``benches/sa_full_split.sp``
  holds one bitline at 0.1 V and lets the other float at VDD on 4.5 fF (the extracted bitline), GUARD
  from a buf_8, DEXP right, and reads OUT - OUTB 0.95 ns after SAE. On the landed circuit (7.5 um branch
  with its gates at VDD) the answer was wrong at all five corners: -0.81 V at tt, -0.98 V at ff, -0.26 V
  at ss, -0.41 V at sf, -0.40 V at fs, with the high bitline kicked down by 446 mV at tt and 583 mV at ff
  (``signoff sim signoff/pitram.toml sa_full_split`` on a copy of commit a93c8fc, schematic). The kick
  is most likely the input device's own channel charge (not measured apart): before SAE its source
  (TAIL) floats about a threshold below the bitline, so the device has no channel, and when SAE pulls
  TAIL down the channel's charge comes from the 4.5 fF bitline.
  A fixed branch compares the cell with a current set by GUARD, so any bitline kick larger than the
  offset reads a strong cell as failing; in the macro only GUARDR's dip kept it right.
- **Skew devices on the cell's own bitline (the fix).** In margin mode the side that answers against DEXP
  now gets a skew device in parallel with its input device, on the same TAIL, whose gate is switched by a
  pMOS onto the bitline that the cell should hold high. The branch then scales with the high bitline and
  its kick, and a full split reads right. GUARD and DEXP are combined by two NAND gates in each sense
  amplifier, so the skew gates sit at VSS in normal reads and DEXP toggles only small gates. Tried on the
  way, all at tt with ``sa_offset`` (schematic):

  =====================================================================  ===========================
  margin branch                                                          designed offset at tt
  =====================================================================  ===========================
  skew on the low bitline, select device between SIDE and the skew       -7 to +1 mV (0.6 to 1.6 um)
  same, select device between the skew and TAIL                          56 to 87 mV (1.5 to 6 um)
  skew gate switched onto the low bitline (a wider input device)         23 mV (1.5 um), 32 mV (3 um)
  skew gate switched onto the high bitline, L 0.30 um                    54 mV (1.5 um), 99 mV (3 um)
  same, L 0.6 um or 1.0 um                                               8 to 47 mV
  =====================================================================  ===========================

  The first row draws no current: TAIL sits near 1 V while the latch decides, so a select device between
  the branch and TAIL has about 0.2 V of gate drive. A longer skew device has a lower threshold in this
  kit (reverse short-channel effect: at 0.2 V gate drive an L = 1.0 um device carries 13 times the
  current of an L = 0.3 um device of equal W/L, at 1.2 V 1.5 times), but its larger gate slows the
  switched gate and the offset fell. The high-bitline skew at 3.0 um read a full split right at every
  corner in nominal runs, but with 40 mismatch samples it answered only 0.02 V at sf and 0.04 V at fs
  0.95 ns after SAE (one and two samples under the 0.1 V row), because a skew device as wide as the input
  device leaves a full split no current margin. At 3.5 um it read a full split wrong at ff. The skew is
  2.5 um: margin_full_split at least 0.44 V in 40 samples at every corner (worst ss; ``signoff sim`` at
  each corner, CI runs the row at tt), designed offset 83.75 mV tt, 50.75 mV ss, 145.25 mV ff, 62.75 mV sf, 96.25 mV fs (``sa_offset``, schematic).
- **What the fix costs.** The designed offset is lower and varies more than the fixed branch's (105.8 to
  193.3 mV), and its mismatch sigma with GUARD high is 12 to 25 mV against about 10 mV, since the skew
  device compares with the input device beside it. A cell that just passes the margin read at ss gives
  50.75 mV x 0.738 (guard_band at ss) = 37.5 mV in a normal read, five normal-read offset sigmas
  (7.43 mV), where the fixed branch gave six. The guard_band row (0.45) is met at every corner and is
  not changed.
- **Normal read after a margin read took a partly short tap.** In the delay bench the normal read follows
  a margin read. With the fixed branch, GUARDR drove 32 gates of 7.5 x 0.30 um from a dfrbpq_1 and was
  most likely still falling when the tap select chose (inferred from the timing, GUARDR's waveform was
  not looked at), so SAE came 564 ps after START instead of 734 ps, and the
  split at SAE was 634 mV at tt instead of 871 mV. The macro's function and read benches, in which
  normal reads follow normal reads, were not affected. With the light GUARDR of the new branch the delay
  bench reads the normal tap: guard_band 0.887 tt, 0.738 ss, 0.990 ff, 0.812 sf, 0.877 fs.
- **Faster reads as a side effect.** Each latch side node carried a 7.5 um branch drain and now carries a
  2.5 um one, the most likely reason (not measured apart). In the clean-clone ``.ci/run`` of commit d9783c3 the function
  bench reads in 1.78 ns at tt, 2.77 ns at ss and 1.40 ns at ff (2.05, 3.29 and 1.62 ns before), and the
  read bench at ss in 2.81 ns at -40 C and 2.91 ns at 125 C (3.24 and 3.29 ns before), all on the
  extracted array. The calibrate bench kept 78 cycles with no rail or read error at all five corners.

Run time and solver options
---------------------------

The figures below are Newton iterations and time points of the first 100 ns of the function bench at tt
(schematic array, one thread), run by ngspice directly on signoff's deck. Iterations, not seconds, are
compared, because the machine was shared and device load is 92 % of the time.

=========================================================  ==========  =================  =========
options                                                    iterations  accepted/rejected  result
=========================================================  ==========  =================  =========
gear, trtol 20, reltol 2e-3, vntol 1e-5 (as landed)        7,868       1,551 / 518        ran
trap, trtol 7, reltol 5e-3, vntol 1e-4                     4,494       799 / 182          ran
same with itl4 = 30                                        4,494       799 / 182          ran
same with 200 ps bridge edges instead of 50 ps             4,436       787 / 175          ran
same with a 0.25 ns largest step                           5,397       978 / 177          ran
gear, trtol 7, reltol 5e-3, vntol 1e-4                     5,404       1,082 / 251        ran
trap, reltol 1e-2                                          ..          ..                 stopped at 47 ns
trap, reltol 5e-3, xtrtol 7                                4,449       492 / 28           ran
trap, reltol 5e-3, xtrtol 3                                4,126       573 / 52           ran
gear, reltol 2e-3, vntol 1e-5, xtrtol 7                    4,940       744 / 143          ran
trap, reltol 2e-3, vntol 1e-5, xtrtol 7                    ..          ..                 stopped at 55 ns
gear, reltol 5e-3, vntol 1e-4, xtrtol 7                    ..          ..                 stopped at 47 ns
gear, reltol 1e-4 (tight)                                  21,787      4,596 / 1,806      ran
=========================================================  ==========  =================  =========

- **Rejected time points.** A quarter of the time points were rejected. A larger Newton limit (itl4 = 30)
  left every count unchanged, so none of them is a Newton failure: they are truncation-error rejections.
  Slower bridge edges and a smaller largest step did not remove them either. The cause is in the log
  line "Reducing trtol to 1 for xspice 'A' devices": the engine's d_cosim model and its bridges make
  ngspice cut trtol to 1 for the whole circuit, so the trtol of the option line (20 as landed) never
  applied. At trtol 1 every clocked edge that starts after a quiet stretch overshoots its first step.
  ngspice's control variable xtrtol sets the value kept for XSPICE circuits. At xtrtol 7 the
  rejections fall from 182 to 28, but Newton needs 8.5 iterations a point instead of 4.6, so the cost
  stays, and two looser settings stopped with "timestep too small" within 60 ns. The whole-macro decks
  therefore keep ngspice's trtol of 1.
- **Trapezoidal integration not robust.** Trapezoidal integration at reltol 5e-3 and vntol 1e-4 ran the
  function bench at tt through (schematic array, 73 cycles, no error, access 1.70 ns, 1,942 s of CPU for
  1,125 ns on a machine loaded with 8 to 11 other runs). On the final circuit the calibrate bench at ss
  stopped with "timestep too small, cause unrecorded" at 219 ns, and again at 98 ns once the floating
  margin-branch nodes were held. The same deck with gear at reltol 2e-3 ran past both points. The
  whole-macro decks therefore share gear at reltol 2e-3, vntol 1e-5 (the function bench's landed
  options) in ``benches/macro_options.inc``, and the run-time bar of 1.5 s a simulated ns is not met.
- **Options comparison.** ``make -j 2 options-compare`` ran the function bench at tt at the chosen options
  and at gear, reltol 1e-4 (extracted array, before the third power attempt). The tight run took about
  140 minutes on two threads, which it needs to stay inside the bench's 180 minutes. Errors, cycles and
  rails agree, VVDD within 0.03 % and access within 1.13 % (2.053 against 2.030 ns). The chosen run took
  4,463 s of CPU, 3.97 s a simulated ns, with seven other simulations on the machine.
  ``scripts/compare_runs.py`` first reported the VVDD minima missing, because it read only lines that end
  with the value, and ngspice prints a meas result with its window after it ("at= ..."). It now accepts
  the window, and its test uses that form.
- **Damped trapezoidal integration (attempt 3 on run time).** ngspice's xmu option mixes backward Euler
  into the trapezoidal rule. The calibrate deck at ss (extracted array, signoff's netlist run by ngspice,
  cut at 250 ns, four to six other runs on the machine) ran with trap, reltol 5e-3, vntol 1e-4 and
  xmu 0.45 in 489 s of CPU and 15,643 iterations, against 844 s and 29,342 at the landed options: 1.7
  times faster, with the same words read from the first read on and VVDD within 0.4 mV on average
  (47 mV at worst, at edges). xmu 0.30 stopped at 90 ns and plain trap (xmu 0.5) at 127 ns. The whole
  calibrate bench at ss with xmu 0.45 then stopped at 590.5 ns ("timestep too small", step 1.25e-21,
  cause unrecorded), so it was not taken.
- **Looser gear (attempt 4 on run time).** Gear at reltol 5e-3 and vntol 1e-4, which needed about 30 %
  fewer iterations at tt, stopped the calibrate bench at sf at 569.3 ns with the same message. The runs at
  ss and ff and the function bench at tt were stopped once sf had failed. Both stops come well after the
  points that the options table reached, so a cut run does not show whether a setting holds: only a whole
  run at every corner does, at about an hour each. The whole-macro decks stay at gear, reltol 2e-3, and
  the bar stays open in ``signoff/pending`` (run-time) after four attempts.
- **Where the loose settings stop.** The sf deck was rerun by ngspice with every node saved from 550 ns
  and stopped again at 569.3 ns. It stops in a read at 1.08 V, -40 C: the sense amplifiers resolve
  slowly, and the last accepted step, 154 ps long, lands in the middle of all 16 output latches flipping
  together, with DONE and the end-of-access mux half way. No later step converged. In the three stops
  (trap at ss at 127 ns, xmu 0.45 at ss at 590.5 ns, gear 5e-3 at sf) the last steps had grown to 85 to
  154 ps under the 1 ns largest step of the decks. A smaller largest step through the read window is
  the next setting to try, at the cost of more points; it was not run here.
- **Read stops under mismatch (S7).** Four of the 20 samples of ``make read-mismatch`` at ss and -40 C
  stopped with "timestep too small" at inner nodes of the bench's pin buffers. Rebuilt by hand, sample 4
  stopped at 47.60 ns (xbrst.net1) and sample 5 at 27.37 ns (xbclk.net1), each after an accepted step of
  about 100 ps, and every retried step down to 2.5e-22 s failed to converge. ngspice names the first node
  in matrix order that misses the convergence test, and the pin buffers' nodes come first in the read
  deck. They sat at 0 V, where the test allows only vntol, 1 uV by default in that deck. With the pin
  drivers moved after the core and no other change, samples 4, 5 and 14 ran to the end, so the stop
  depends on the order of the solve and not on an event in the circuit (round-off against the 1 uV test
  is inferred, not shown). The read deck now sets vntol to 10 uV, as the whole-macro decks do. Samples 4,
  5, 15 and 16 then run, but sample 14 stops at 27.90 ns (xbclk.net1), so 39 of the 40 runs at -40 C and
  125 C give the figures: worst sense margin 952.0 ps at -40 C (sample 8) and 870.1 ps at 125 C (sample
  9), access at most 3.03 ns, no bit error. A 10 fF wire on every pin-buffer output also let sample 14
  run through once, but was not run over all samples.

  ``make read-mismatch`` on the circuit of attempt 4 on the diagonal (0.80 um diode, D11; extracted
  array and extracted column leaves, the sense amplifier's rails joined, 2026-12-26, ``signoff sim
  signoff/pitram.toml read --corner ss --samples 20 -j 2``): all 20 samples at ss and -40 C ran to the
  end, worst sense margin 994.7 ps (sample 11), access 3.20 to 3.32 ns, no bit error. The nominal runs of
  the same call give 3.23 ns and 1,088 ps at -40 C and 3.36 ns and 998.4 ps at 125 C. Since then the
  macro's benches take the sense amplifier's schematic (power row, "Power with the drawn sense
  amplifier"); the run was not repeated on that.
- **Output latches at the start.** The operating point left the Q latches in either state (all ones at
  one vntol, all zeros at the other, mixed under mismatch), so the first read's rising access was measured
  on some bits only. Every Q now starts at 0. The nominal access at ss and -40 C moved from 2.81 ns to
  2.85 ns for this reason alone.
- **Floating margin-branch node.** In normal reads GUARD is low, so the node between a margin branch's
  two devices floats whenever its DEXP device is off. Mismatch runs of the read bench at ss stopped with
  "timestep too small" in 5 of 20 samples after the branch grew to 7.5 um. The failing sample ran through
  with 1 Gohm from each middle node to VSS, and a weak pull-up (0.15/0.50 um) gated by GUARD now holds the
  node at VDD in normal reads.
- **One whole-macro run a corner (S5).** The function and calibrate benches were merged into one run a
  corner of 1,285 ns. In the clean-clone ``.ci/run`` of commit af311d4 (1 ns largest step) the runs at
  tt, ss, sf and fs passed in 3,546 to 4,076 s of wall time, 2.76 to 3.17 s of CPU a simulated ns, about
  37 rejected points for every 100 accepted. The run at ff stopped with "timestep too small, cause
  unrecorded" at 964.975 ns, the clock edge of the first write from the pins after the 16 reads, once the
  step had grown to 819 ps and then 327 ps through the quiet end of the cycle. The old calibrate bench
  ended exactly at 965 ns and never crossed that edge. The deck now takes a 0.25 ns largest step, and
  the clean-clone ``.ci/run`` of commit 9be5071 ran all five corners (3,742 to 4,242 s of CPU, about 6 %
  more than at 1 ns) in 4,736 s. Why the stop happens at that edge was not found, and a run at ff with
  reltol 1e-3 and the 1 ns step, started as a fallback, was stopped unfinished once the 0.25 ns run
  had passed.

Crossing runs
-------------

``make crossing`` holds the margin read at one condition against a long read at another. For each
condition ``benches/margin_read.sp`` (the real pitram_ctrl, header, decoder, wordline driver and a column
of 16 cells) bisects the largest lowered threshold on the weak cell's pull-down that still passes the
margin read, and ``benches/weak_cell.sp`` the smallest that flips a long read on VDDL. The escape window is
the first minus the second, in mV of threshold shift, and must be negative. The table holds ``make
crossing`` on the circuit before the guard band (schematic: the 7.5 um margin branch, the normal tap at D7,
the five-stage stress from ACT, the wordline on the partition rail in every read). The same run on the circuit of the third power attempt (NOR gates, STRESS flop) gave
every entry of the table to 0.1 mV, and the first run, before the branch and the tap, the same picture
within about 3 mV: 10 of 20 pairs open, the worst +142.2 mV. ``make crossing`` on the skew branch of S4
with the STRESS flop (commit d9783c3) gave every entry of the table again to 0.1 mV, since the margin read
decides these cells by whether they flip, not by the offset (first entry below).

=======  ============  ============  ============  ============
process  1.08→1.32 V   1.32→1.08 V   -40→125 C     125→-40 C
=======  ============  ============  ============  ============
tt       -14.8         +17.2         +138.3        -137.5
ss       -24.2         +23.4         +125.8        -126.6
ff       -3.1          +4.7          +139.8        -138.3
sf       -17.2         +14.8         +127.3        -128.1
fs       -11.7         +14.1         +135.9        -135.2
=======  ============  ============  ============  ============

Each pair reads calibration → use. The temperature pairs run at 1.20 V for tt, 1.32 V for ff and 1.08 V
for the others.

- **Margin read blind to its own offset (attempt 1).** A read-unstable cell that has
  not flipped splits far more than the designed offset, so the offset decides nothing for this cell. The
  margin read is a test of whether the cell flips within about 1 ns of stress and sensing, and it passes
  up to the long-read flip threshold and 0.8 to 5.5 mV beyond it at every one of the 16 conditions. The
  flip threshold is 16 to 26 mV deeper at 1.32 V than at 1.08 V and about 140 mV deeper at -40 C than at
  125 C, so every calibration at 1.32 V or in the cold lets through cells that flip at the other end.
  Ten of the 20 pairs are open, the worst by +142.2 mV (ff, -40 C to 125 C).
- **Wordline on VDD during margin reads (attempt 2, on a copy).** Driving the selected wordline from VDD
  instead of the partition rail makes the flip threshold 100 to 190 mV shallower in the long-read bench,
  which would cover the supply pairs. The full margin read at ff 1.32 V still passes up to -281.2 mV in
  the cold against a flip at -256.2 mV at 125 C (+25.0 mV), and at tt 1.2 V +7.0 mV. A read-stability
  drift with temperature is therefore not closed by a stronger stress alone. Calibrating at the
  operating temperature, or recalibrating (RST_N) once the die is warm, are the remaining options, and
  they change the architecture. The guard band stayed open in ``signoff/pending`` (crossing-window)
  until attempt 3.
- **Margin-read deck ended too early at ss and 125 C.** On the circuit of the third power attempt the ss 1.08 V 125 C run
  stopped with "fails with no shift": a nominal cell failed the margin read with a 760 mV split at SAE.
  DONE rose 5.7 ns after the edge and the deck ended at 9.5 ns with Q still falling (0.88 V), so the
  cell was counted as failing. The deck now runs to 12 ns and reports an error when Q ends between
  10 % and 90 % of VDD. With it the ss temperature pairs are +125.8 and -126.6 mV.

**Attempt 3: boosted margin read and underdriven normal read (the landed design).** ``make crossing`` on
the circuit committed with this table (schematic, 2026-12-26): the selected wordline on VDD through the
stress of a margin read, the wordline underdriven by a 0.30 um diode nMOS in every normal read, the normal
tap at D9. Both the margin bench and the long-read bench use the product's pitram_wldrv and its modes.
All 20 pairs are below zero, the worst -15.6 mV (ff, calibrated at -40 C, used at 125 C), and every other
pair below -29 mV.

=======  ============  ============  ============  ============
process  1.08→1.32 V   1.32→1.08 V   -40→125 C     125→-40 C
=======  ============  ============  ============  ============
tt       -196.9        -128.1        -29.7         -291.4
ss       -210.9        -122.7        -53.9         -289.1
ff       -170.3        -137.5        -15.6         -289.1
sf       -198.4        -127.3        -46.1         -286.7
fs       -185.9        -132.0        -43.0         -297.7
=======  ============  ============  ============  ============

At each of the 16 conditions the margin read now rejects from 149 to 177 mV of threshold shift before the
cell flips on a long read there (window at the same condition, 6th column of ``make crossing``'s first
table), against 0.8 to 5.5 mV before. That is more than the flip threshold's drift with temperature
(135.2 mV from -40 to 125 C at tt, 1.20 V; 139.9 mV at ff, 1.32 V), which is what closes the cold-to-hot
pairs: the margin read at ff, 1.32 V, -40 C rejects from -281.2 mV, and the long read at 125 C flips
from -294.5 mV.

**Attempt 4: the diagonal of the range (D1).** The table above changed supply or temperature, never
both. With every ordered pair among the four corners of the range (1.08 and 1.32 V by -40 and 125 C, 60
pairs), the circuit of attempt 3 let a weak cell through at tt: calibrated at 1.32 V and -40 C the margin
read passed it up to -337.5 mV of pull-down threshold shift, and used at 1.08 V and 125 C the long read
flipped it from -335.9 mV. Cause: the supply drift (the flip threshold about 20 mV shallower at 1.08 V)
and the temperature drift (about 140 mV shallower at 125 C) add on the diagonal, and the 149 to 177 mV
by which the margin read leads the long read at one condition covers the one but not their sum. The
fix keeps the margin read and makes the normal read softer where it is weakest: the underdrive diode
XNU1 of ``cells/pitram_wldrv.sp`` grew from 0.30 to 0.80 um, which lowers the wordline of every normal
read further under its rail. The margin read does not see it (RDU is low through a margin read). Long-read
flip threshold at 1.08 V and 125 C for four diode widths (``benches/weak_cell.sp`` through
``scripts/crossing.py``'s search, 0.1 mV, schematic column):

=======  ========  ========  ========  ========
corner   0.30 um   0.60 um   0.80 um   1.00 um
=======  ========  ========  ========  ========
tt       -335.4    -350.4    -358.2    -364.6
fs       -291.2    ..        -317.6    ..
ss       -393.2    ..        -416.6    ..
sf       -383.2    ..        -402.7    ..
ff       -282.8    ..        -304.3    ..
=======  ========  ========  ========  ========

0.80 um moves the diagonal by 19 to 26 mV at every process, which is what the -10 mV bar needs with the
attempt-3 windows of +2.6 to +3.9 mV; 1.00 um adds 6 mV at tt and costs more read split and power.

- **Normal tap at D9 short again.** With the 0.80 um diode and the normal tap at D9, guard_band at ss fell
  to 0.412 (at least 0.45; delay bench, schematic column), since the lower wordline integrates less split
  by the same tap. The normal tap moved two stages to D11: guard_band 0.797 tt, 0.493 ss, 1.017 ff,
  0.604 sf, 0.786 fs; split_normal_read 890.9, 476.5, 1,220.1, 558.3 and 785.9 mV (``signoff sim
  signoff/pitram.toml delay`` at each corner, schematic column).
- **Weak-cell deck left outside its window.** The weak_cell deck holds one shift, the middle of the tt
  window, and with the 0.80 um diode its 0.527 V no longer flipped the cell on VDDL (weak_cell_flips_vddl
  missed at tt, ``signoff sim signoff/pitram.toml weak_cell --corner tt``), since the softer read moved
  the window to 0.532 to 0.610 V of raised threshold (ngspice on the deck, 1 mV steps). The deck now holds
  0.571 V. The first clean-clone ``.ci/run`` of the change was stopped once this showed, together with a
  planted fault (``tests/faults/sense_timing.patch``) whose context still named the D9 tap and no longer
  applied.
- **Weak-cell window with the wider diode.** ``scripts/weak_window.py``'s search at the locked corners
  (schematic column): 27.3 mV wide at tt (-484.4 to -457.0 mV), 37.5 mV at ss, 15.6 mV at ff (-336.7 to
  -321.1 mV), 32.8 mV at sf and 28.9 mV at fs, against at least 5 mV.
- **Crossing search brackets.** The search bisected the margin edge to 2.3 mV and the flip edge to
  0.8 mV and took each window from the last passing shift of the margin read and the first flipping
  shift of the long read, so a pair open by less than a bracket could read closed. It now bisects to
  0.29 and 0.10 mV, takes each window from the first rejected and the last holding shift (the
  unfavourable ends), and the table fails when any pair is at -10 mV or above.

The 60-pair table of this circuit (``make crossing CROSSING_JOBS=4``, 2026-12-26, 20 conditions in
about 100 minutes on a machine shared with other runs): the escape window in mV of pull-down threshold
shift for each calibration condition (row) and use condition (column), from the unfavourable ends of both
brackets. The column leaves were the drawn precharge, write driver, output latch and sense amplifier as
extracted (the sense amplifier with its rails joined; the macro's benches now take its schematic, see
"Power with the drawn sense amplifier"), the rest schematic. All 60 pairs are below -10 mV; the worst is
-18.8 mV (tt, calibrated at 1.32 V and -40 C, used at 1.08 V and 125 C), and the diagonal is -18.8 to
-24.0 mV at the five processes, against +2.6 to +3.9 mV open at tt, ss and fs before.

=======  ===============  ================  ================  ================  ================
process  calibrated at    use 1.08 V -40 C  use 1.08 V 125 C  use 1.32 V -40 C  use 1.32 V 125 C
=======  ===============  ================  ================  ================  ================
tt       1.08 V -40 C     ..                -65.4             -230.5            -93.1
tt       1.08 V 125 C     -313.2            ..                -349.7            -212.3
tt       1.32 V -40 C     -147.4            -18.8             ..                -46.5
tt       1.32 V 125 C     -279.8            -151.3            -316.3            ..
ss       1.08 V -40 C     ..                -75.5             -236.7            -108.3
ss       1.08 V 125 C     -307.7            ..                -348.3            -219.9
ss       1.32 V -40 C     -141.0            -20.4             ..                -53.2
ss       1.32 V 125 C     -265.2            -144.6            -305.9            ..
ff       1.08 V -40 C     ..                -56.5             -211.5            -73.2
ff       1.08 V 125 C     -309.3            ..                -333.1            -194.8
ff       1.32 V -40 C     -155.2            -24.0             ..                -40.7
ff       1.32 V 125 C     -287.6            -156.4            -311.4            ..
sf       1.08 V -40 C     ..                -64.8             -221.5            -91.2
sf       1.08 V 125 C     -302.7            ..                -335.7            -205.5
sf       1.32 V -40 C     -143.1            -19.4             ..                -45.8
sf       1.32 V 125 C     -269.0            -145.4            -302.1            ..
fs       1.08 V -40 C     ..                -68.2             -234.6            -94.7
fs       1.08 V 125 C     -319.5            ..                -355.3            -215.4
fs       1.32 V -40 C     -153.1            -22.5             ..                -49.0
fs       1.32 V 125 C     -287.6            -156.9            -323.3            ..
=======  ===============  ================  ================  ================  ================

At each condition the margin read rejects from 171.8 to 198.8 mV of threshold shift before the cell flips
on a long read there (against 149 to 177 mV in attempt 3), since the wider diode softens the long read
while the margin read's edge hardly moves (-339.0 mV at tt, 1.32 V, -40 C against -337.5 mV before).


Guard band (S6, V1, V2, V5)
---------------------------

- **Boost through the output pMOS (V2).** A wordline pulled to VDD in a margin read is above VVDD on a VDDL
  partition, and pitram_wldrv's output pMOS, its source on VVDD and its gate low, then conducts backwards
  from the wordline into VDDL (the review puts it above 130 uA; not measured here on the old driver). The
  driver now takes its rail pull-up gate from a NAND of IN and STRESSB, so that pMOS is off through the
  stress, and a boost pMOS of the same 2.0 um from VDD takes the wordline up, gated by a NAND of IN and
  STRESS. ``make boost`` (margin_read bench, nominal cell, schematic): the wordline at the end of the
  stress is 1.080 V at ss (199.98 mV above VVDD, 0.88 V) and 1.3199 V at ff (200.5 mV above 1.1194 V), and
  the charge that flows back into VDDL through the driver while the wordline is above the rail is
  4.00 fC at ss and 2.86 fC at ff a margin read. ``make boost`` on the circuit of attempt 4 on the
  diagonal (0.80 um diode, D11, the precharge, write driver and output latch extracted, 2026-12-26):
  1.0799 V at ss (199.94 mV above VVDD, 0.88 V) and 1.3199 V at ff (200.44 mV above 1.1194 V), 2.84 fC
  and 1.82 fC back into VDDL a margin read, stress 1,979.7 ps at ss and 1,537.6 ps at ff. Why the charge
  fell by about a third was not looked into; the diode is off in a margin read.
- **An assist on VDDL alone (V1).** The underdrive is a diode-connected nMOS from the wordline to VSS,
  switched in by RDU in every access but a write and a margin read, on VDDH and VDDL partitions alike. Its
  current rises with the wordline, so it does not shrink on VDDH, and a read on VDDH stays the softer one:
  with the 0.30 um diode the weak_window search at ff, 1.32 V, 125 C flips the cell on VDDL from -295.3 mV
  and on VDDH from -314.1 mV (schematic, ``scripts/weak_window.py``). In the
  cold calibration run below the window at ff, 1.32 V, -40 C is 18.0 mV wide (-452.3 to -434.4 mV). At the
  five locked corners (``scripts/weak_window.py`` with the function run's weak device, on the headers and
  netlists of the ``make over-rejection`` runs) it is 28.9 mV wide at tt, 39.8 mV at ss, 18.0 mV at ff,
  34.4 mV at sf and 32.8 mV at fs; the function run prints it at each corner (weak_window row, at least
  5 mV).
- **The tt window moved.** With the product's read in ``benches/weak_cell.sp`` the deck's old shift
  (0.47 V, the middle of the tt window on a plain buffer) no longer flips the cell on VDDL. The deck holds
  the new tt middle, 0.527 V: at tt it flips on VDDL and holds on VDDH, with the wordline 58 mV under
  VDDL (0.942 V) and 73 mV under VDDH (1.127 V).
  The same shift holds on VDDL at ss and sf and flips on VDDH at ff and fs (``signoff sim`` of weak_cell at
  each corner, schematic), since each corner has its own window. The weak_cell rows stay at tt, and
  the function command searches each corner's own window (weak_window row, at least 5 mV).
- **Normal tap short of the guard band.** With the underdrive and the normal tap at D7, guard_band at ss
  fell to 0.4007 (at least 0.45; delay bench, schematic), since an underdriven normal read integrates a
  smaller split at the same time while the boosted margin read splits faster. The normal tap moved two
  stages to D9. delay bench at each corner (schematic): guard_band 0.783 tt, 0.502 ss, 0.971 ff,
  0.583 sf, 0.775 fs; split_normal_read 874.4 mV tt, 484.7 mV ss, 1,164.6 mV ff, 538.9 mV sf,
  775.0 mV fs. The read bench on the extracted array at ss reads in 3.02 ns at -40 C and 3.14 ns at
  125 C (read_access at most 5 ns, the stretch 3.5 ns), sense margin 1,024.7 and 926.7 ps
  (``signoff sim signoff/pitram.toml read --corner ss --at temp=-40,125``).
- **What the assist costs in power.** The diode conducts while a read's wordline is up. The power bench
  at tt gives 0.3332 mW (at most 0.35 mW; schematic levels, extracted array) against 0.328 mW before the
  guard band (clean-clone ``.ci/run`` of commit 7f02eb9).
- **Calibrated cold, used hot.** ``make cold-calibration`` runs the function command at ff, 1.32 V and
  -40 C (whole macro, extracted array, 2026-12-26) with the weak cell's pull-down shifted by -364.5 mV,
  midway between where it starts to flip on a normal read on VDDL at -40 C (-434.4 mV) and at 125 C
  (-294.5 mV), so it holds in the cold run itself and would flip once the die is hot. The margin read
  rejects it: partition 1 ends on VDDH (VVDD1 at 1,320 mV, the others at 1,120 mV), calibration takes
  78 cycles, and every read after CAL_DONE is right, the weak cell's bit included (rail_errors,
  read_errors, bit_errors and weak_bit_errors all 0). The run took 4,019 s of CPU (3.13 s a simulated ns).
- **Over-rejection (V5).** A harder margin read also rejects nominal cells whose mismatch is unlucky, and
  each such cell sends its partition to VDDH for nothing. ``make over-rejection`` bisects, for 40
  fixed-seed mismatch samples of a nominal cell at each locked corner and its own supply and
  temperature, the pull-down threshold shift at which the margin read first rejects the cell (a reduced
  deck with the full margin read's control edges; the nominal cell's limit in the full deck beside it).
  From the mean and sigma of the 40 limits it gives the cell's false-reject probability p (the normal
  tail above zero shift) and p^64, the expected fraction of 64-cell partitions left on VDDL. The standby
  columns are the model's cell standby of the 256 cells at 125 C (``make model-runs``, headers left out)
  with that fraction on VDDL (VDD - 0.2 V) and the rest on VDDH, and its power with each rail's current
  at its own voltage. Schematic, 2026-12-26, about 1,100 to 1,350 s of CPU a corner.

  ======  ======  =====  =========  ==========  ============  =======  ======  =========  =========  =============  =============
  corner  VDD     temp   mean (mV)  sigma (mV)  nominal (mV)  p        p^64    VDDL (uA)  VDDH (uA)  expected (uA)  expected (uW)
  ======  ======  =====  =========  ==========  ============  =======  ======  =========  =========  =============  =============
  tt      1.20 V  27 C   -276.5     29.1        -271.6        1.2e-21  1.0000  0.294      0.331      0.294          0.294
  ss      1.08 V  -40 C  -346.1     34.1        -340.6        1.7e-24  1.0000  0.032      0.037      0.032          0.028
  ff      1.32 V  125 C  -153.5     26.1        -147.6        2.1e-09  1.0000  1.572      1.748      1.572          1.761
  sf      1.08 V  -40 C  -342.6     33.6        -337.4        1.0e-24  1.0000  0.144      0.160      0.144          0.127
  fs      1.08 V  125 C  -133.6     29.5        -128.6        3.0e-06  0.9998  0.562      0.637      0.562          0.495
  ======  ======  =====  =========  ==========  ============  =======  ======  =========  =========  =============  =============

  The worst corner is fs at 125 C, where the margin read is harshest for a fast nMOS: 2 partitions in
  10,000 go to VDDH for nothing, which moves the expected cell standby by less than 0.001 uA. The ss
  and sf runs are cold, where the margin read is mildest; their nominal cells at 125 C pass up to
  -227.3 and -222.7 mV in ``make crossing``, about 6.6 sigmas of the cold spread (an estimate, not a run
  of its own).
  Power at 100 MHz (0.3332 mW at tt with every partition on VDDL) is the power row's own figure, since
  p^64 rounds to 1 at tt.

- **Over-rejection with 80 seeds (D1 circuit).** The table above gave sigma from one set of 40 seeds as
  if it were exact, and another 40 seeds (101 to 140) gave 17.6 mV at ff and 22.2 mV at ss against 26.1
  and 34.1 mV there. ``make over-rejection`` now takes 80 seeds (1 to 80) a corner, gives sigma with its
  95 % interval (chi-square, 79 degrees of freedom) and takes p from the interval's upper end; p at the
  point estimate is printed beside it (p_false_reject_point). At fs, 40 seeds with sigma 29.5 mV would have
  an upper end of about 37.9 mV and p^64 of about 0.987, under the 0.99 that the expected fraction must
  keep, so the sample count rose rather than the bar. Run on the circuit of attempt 4 (0.80 um diode, D11,
  the drawn column leaves extracted, schematic cell and driver; ``make over-rejection
  OVER_REJECT_JOBS=3``, 2026-12-26, 3,027 to 3,274 s of CPU a corner):

  ======  ======  =====  =======  =========  ==========  ============  ============  =======  ======  =========  =========  =============  =============
  corner  VDD     temp   samples  mean (mV)  sigma (mV)  95 % (mV)     nominal (mV)  p        p^64    VDDL (uA)  VDDH (uA)  expected (uA)  expected (uW)
  ======  ======  =====  =======  =========  ==========  ============  ============  =======  ======  =========  =========  =============  =============
  tt      1.20 V  27 C   80       -275.3     25.9        22.4 to 30.7  -271.6        1.5e-19  1.0000  0.294      0.331      0.294          0.294
  ss      1.08 V  -40 C  80       -344.8     30.1        26.0 to 35.6  -340.6        1.9e-22  1.0000  0.032      0.037      0.032          0.028
  ff      1.32 V  125 C  80       -152.2     23.6        20.4 to 27.9  -147.6        2.6e-08  1.0000  1.572      1.748      1.572          1.761
  sf      1.08 V  -40 C  80       -341.3     29.5        25.6 to 35.0  -337.6        8.7e-23  1.0000  0.144      0.160      0.144          0.127
  fs      1.08 V  125 C  80       -132.7     26.1        22.6 to 30.9  -128.6        8.9e-06  0.9994  0.562      0.637      0.562          0.495
  ======  ======  =====  =======  =========  ==========  ============  ============  =======  ======  =========  =========  =============  =============

  The worst corner is still fs at 125 C: at sigma's upper end 6 partitions in 10,000 go to VDDH for
  nothing (p^64 = 0.9994, at least 0.99), which moves the expected cell standby by less than 0.001 uA.
  The margin read does not see the wider diode (RDU is low in it): the nominal cells' limits are within
  0.2 mV of the 40-seed table, and the means within 1.5 mV.

Margin model
------------

- **Held-out error read as a missing prefix.** signoff took the first held-out error at tt (0.27 mV) for
  a figure printed without its unit prefix and left the row unmeasured. The model bench lists
  read_snm_err_mv in ``as_printed``.
- **Header leakage that did not balance.** With ngspice's default solver the header's VDD and VDDL
  currents missed its ground current by up to 12 nA at 27 C, against about 0.6 nA of leakage. The header
  deck uses KLU, which balances them to about 1e-15 A, and every leakage point is checked to 0.1 %.
- **Storage node off the rail.** At the default tolerance the held node of a cell ended up to 1 mV off the
  rail, which moved its leakage by about 2 %. The leakage points run at reltol 1e-6 after the butterflies.
- **One draw a seed.** Seed 7 at tt, run alone at 0.88 and 1.25 V at 27 and 125 C, gave the loop's read
  SNM, hold SNM and leakages bit for bit, and the 0.88 V read SNM of every seed matches sample k of the
  ``snm_read`` bench within 0.06 mV at each corner (0.005 mV with the bench's 1 mV step). The model runs at
  a 2 mV step (about 155 s of CPU a corner against 215 s at 1 mV).
- **Cell-ratio slip inside the read SNM floor.** With the pull-down at the access width (0.30 um, cell
  ratio 1) read SNM falls from 94.5 to 66.9 mV at fs and from 97.5 to 71.3 mV at ff (mean - 3 sigma of
  40 samples, schematic), still above the specification's 60 mV. The project rows read_snm_target and
  model_read_snm_target hold it at 70 mV, and the planted fault fails both at fs (66.9 mV on the
  transistors, 67.2 mV from the model).
- **Design-target row at tt only.** The first read_snm_target row had samples but no corner list, and
  signoff runs a row with samples at the typical corner alone, so the cell-ratio fault passed it
  (122.4 mV at tt) in ``signoff run --only faults`` on the working copy. The row now names all five
  corners, and ``signoff sim`` of snm_read on a patched copy misses it at fs (66.9 mV).
- **Leakage point in the wrong state.** In the clean-clone ``.ci/run`` of commit 3119674 the cell-ratio
  fault stopped the model bench at sf (seed 6, 1.35 V): the leakage operating point, steered only by a
  nodeset, settled with Q high, and the bench exited with "the cell lost its state", which is no catch.
  Every other row passed. The leakage points now hold Q at 0 V through its 1 mohm breaker. With that,
  the faulted model runs at all five corners and misses model_read_snm_target at fs (67.2 mV), and the
  nominal figures are unchanged to the last printed digit (``signoff sim signoff/pitram.toml model`` at
  the five corners, before and after).
- **Rail levels at the bottom of the grid.** ``make rail-levels`` on the fs model (125 C) chooses 0.75,
  0.76 and 0.77 V for a 64 x 64 array in 16 partitions at an array yield of 0.999 (8.26 uA of cell
  standby against 8.31 uA for uniform levels), because our cell passes the 60 mV and 150 mV floors at
  the lowest fitted rail. With the cell-ratio slip no rail up to 1.35 V reaches 0.999, and at 0.9 the
  programme chooses 0.78, 0.84 and 0.96 V (6.75 uA against 6.82 uA uniform and 7.36 uA single).

Drawn array
-----------

- **Substrate tie too close to the pull-down.** The first cell put the shared tie on the column edge
  0.40 um from the nMOS strip. KLayout reported pSD.j (pSD 0.30 um from an nMOS gate), pSD.k (0.25 um2
  minimum pSD) and Act.d (0.122 um2 minimum active). The strip moved to 0.48 um from the edge, which
  widened the cell from 4.60 to 4.76 um. The tie grew to 0.30 x 0.42 um, inside a 0.36 x 0.70 um pSD
  shared by four cells.
- **VDDL switch seen as a substrate tie.** In the first header the n-well started 0.05 um inside the
  VDDL switch's active. LVS reported VDDL and VSS shorted through the substrate, and DRC gave NW.c and
  NW.f. The well now starts 0.36 um outside the active, and the pSD over the switches and logic pMOS
  grew to the 0.30 um gate enclosure of pSD.i.
- **Lone via pads and 5 nm notches.** The bitline, wordline and VCELL pads of the first cell were
  0.061 um2, under the 0.09 um2 Metal1 minimum, and the 0.20 um Metal2 lines left 5 nm notches where
  they met 0.21 um via pads. Lone pads are now 0.21 x 0.43 um (0.38 um squares in via stacks), and every
  line that meets a via pad is 0.21 um wide.
- **Cross-coupling in a mirrored cell.** With the halves mirrored, both storage-node-to-gate wires must
  cross the centre line. Q runs in Metal1 below the gate line to the far gate's pad, and QB in Metal2 to
  the near gate's pad. The devices and poly stay mirrored, but the extracted storage nodes differ:
  0.83 fF on Q against 1.28 fF on QB.
- **Extracted wire loads.** The extraction gives 4.3 to 4.7 fF per bitline (the estimate was 8 fF) and
  22 to 34 fF per wordline (estimate 5 fF), since the 4.76 um cell is wider than assumed and the VVDD
  strap runs over the Metal3 wordline.

Drawn column slice
------------------

- **Output latch too slow at ss.** The first drawn pitram_dout missed dout_delay at ss: Q followed OUT
  in 0.61 ns (at most 0.4 ns; ``signoff run signoff/pitram_dout.toml``, extracted). At ss the sense
  amplifier's output falls only to about 0.2 V, so the latch's pMOS that the falling output turns on
  (XPS1, XPR1) set the time at 0.30 um. Both are now 1.00 um in ``cells/pitram_dout.sp``, and the
  redrawn leaf gives 0.209, 0.372 and 0.133 ns at tt, ss and ff.
- **Margin logic on a floating rail in the macro.** The sense amplifier's slice has two VDD rails (latch,
  margin logic) and two VSS rails, joined by the level above. Its own configuration says so (``joined``),
  but the macro's listed the leaf without it, so in the macro's benches the extraction named the margin
  logic's rail ``vdd_``, a net of its own with no source. The power bench at tt gave 0.484 mW (at most
  0.35 mW; ``signoff sim signoff/pitram.toml power --corner tt``), and the crossing, over-rejection and
  read-mismatch runs started on it were stopped and rerun with VDD and VSS of pitram_sa joined in
  ``signoff/pitram.toml``, whose extracted netlist has no ``vdd_``. The bank must join those rails with
  straps.
- **Power with the drawn sense amplifier (attempt 1, open).** With the rails joined the power bench at tt
  still gave 0.359 mW (at most 0.35 mW). Two runs of the same bench took one thing away at a time: with
  the sense amplifier as schematic and the other three leaves extracted, 0.341 mW; with all four leaves
  as schematic, 0.337 mW (``signoff sim signoff/pitram.toml power --corner tt`` on copies of the
  configuration, 2026-12-26). The 0.80 um diode, the D11 tap and the larger output-latch pMOS together
  cost about 4 uW over the 0.333 mW of the guard-band circuit, and the drawn sense amplifier 18 uW. An
  ngspice run of one normal read of the slice alone (tt, its extraction against its schematic) draws
  99.4 fJ against 97.1 fJ from its own supply, so the cost is on the nets that it shares: each bitline
  carries 4.9 fF of the slice's wiring (1.7 fF of it to the skew gate's Metal2 track beside the bitline at
  minimum spacing), SAE 3.5 fF and DEXP 3.0 fF, across 16 slices. The macro's benches therefore take the
  sense amplifier's schematic, and the slice stands in ``signoff/pending`` (sa-extraction-in-macro) until
  a redrawn slice shortens the bitline's run and moves the skew tracks off it.
- **Active step at a gate (Act.c).** In the first precharge the strip narrowed from the pull-up's 0.60 um
  to the equaliser's 0.30 um right beside a pull-up gate, which KLayout reported under Act.c. Every gate
  now sits on a rectangle of its own width, and the pull-up's full width runs 0.23 um past its gate.
- **Well ties at the column edge (NW.e).** Ties drawn up to the column edge are judged in a column alone,
  where the well ends at that edge, so DRC reported NW.e (n-well enclosure of an n-well tie, 0.24 um).
  The ties stay 0.24 um inside the column, and the well and implant run edge to edge to merge with the
  neighbours.
- **Metal1 notches (M1.b).** Via and contact pads of another width than the line they sat on left notches
  under the Metal1 spacing. Lines that meet a pad now take its width, as in the array.
- **Bitlines kicked by the data edge.** In the first restore bench D changed while the restore was being
  measured, and its edge kicked both bitlines by about 20 mV through the write driver. D now changes at
  4.8 ns, after the first restore is measured.
- **A line with no label.** The DR line on Metal4 through the output latch carries no label there, so it
  is a floating piece of wire in that leaf's extraction, which the macro's benches simulate as well;
  it couples only to the latch's own nets. In the assembled bank it joins the sense amplifier's DEXP
  line above it.

Calibration engine
------------------

- **Engine calibrating in the power bench.** The first power and standby benches with the engine's
  synthesised gates set only CAL_DONE's flop at the operating point. Its reset is the synchronised one,
  which the operating point left low, so CAL_DONE fell, the clock gate opened and the engine began a
  calibration (eng_done_v = 0 in the standby run at ff and 125 C). The synchroniser's two flops are now
  set too and the engine's RST_N is held released; eng_done_v reads 1.32 V.
- **Input buffers on Q in the routed engine.** The first flow run buffered every port, as the stock flow
  does. With Q toggling every cycle after CAL_DONE (back-to-back reads of 5555 and aaaa, tt, 1.2 V, our
  own ngspice run of the engine alone) the routed engine drew 23.6 uA against 6.95 uA for the unplaced
  gates, and 8.8 uA with the 16 Q input buffers shorted. Q comes from pitram_ctrl's buffered output
  latches, so the flow now buffers the outputs only (``BUFFER_PORTS_ARGS = -outputs``). Setup and hold
  slack stay positive at both corners (2.64 ns and 0.077 ns worst).
