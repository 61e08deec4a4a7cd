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
  because GUARDR and WER settle about 0.14 ns after ACT and the stress gate still saw the write. The
  read itself was right, since precharge is on again for the whole stress, but the gate is a race. It is
  left open for the corner work, where the stress enable should come from the flops' inputs.
- **Control-language max.** ``max(done_high)`` failed because the kit's models define a two-argument
  function ``max``, which hides the vector function. The checks use ``vecmax``.

Run time and solver options
---------------------------

The figures below are Newton iterations and time points of the first 100 ns of the function bench at tt
(schematic array, one thread), run by ngspice directly on signoff's deck. Iterations, not seconds, are
compared, because the machine was shared and device load is 92 % of the time.

=========================================================  ==========  ================  =========
options                                                    iterations  accepted/rejected  result
=========================================================  ==========  ================  =========
gear, trtol 20, reltol 2e-3, vntol 1e-5 (as landed)        7,868       1,551 / 518       ran
trap, trtol 7, reltol 5e-3, vntol 1e-4                     4,494       799 / 182         ran
same with itl4 = 30                                        4,494       799 / 182         ran
same with 200 ps bridge edges instead of 50 ps             4,436       787 / 175         ran
same with a 0.25 ns largest step                           5,397       978 / 177         ran
gear, trtol 7, reltol 5e-3, vntol 1e-4                     5,404       1,082 / 251       ran
trap, reltol 1e-2                                          ..          ..                stopped at 47 ns
trap, reltol 5e-3, xtrtol 7                                4,449       492 / 28          ran
trap, reltol 5e-3, xtrtol 3                                4,126       573 / 52          ran
gear, reltol 2e-3, vntol 1e-5, xtrtol 7                    4,940       744 / 143         ran
trap, reltol 2e-3, vntol 1e-5, xtrtol 7                    ..          ..                stopped at 55 ns
gear, reltol 5e-3, vntol 1e-4, xtrtol 7                    ..          ..                stopped at 47 ns
gear, reltol 1e-4 (tight)                                  21,787      4,596 / 1,806     ran
=========================================================  ==========  ================  =========

- **Rejected time points.** A quarter of the time points were rejected. A larger Newton limit (itl4 = 30)
  left every count unchanged, so none of them is a Newton failure: they are truncation-error rejections.
  Slower bridge edges and a smaller largest step did not remove them either. The cause is in the log
  line "Reducing trtol to 1 for xspice 'A' devices": the engine's d_cosim model and its bridges make
  ngspice cut trtol to 1 for the whole circuit, so the trtol of the option line (20 as landed) never
  applied. At trtol 1 every clocked edge that starts after a quiet stretch overshoots its first step.
  ngspice's control variable xtrtol sets the value kept for XSPICE circuits. At xtrtol 7 the
  rejections fall from 182 to 28, but Newton needs 8.5 iterations a point instead of 4.6, so the cost
  stays, and two looser settings stopped with "timestep too small" within 60 ns. The whole-macro decks
  therefore keep ngspice's trtol of 1 and take their gain from trapezoidal integration and the wider
  reltol and vntol, which are held against the tight run (below).

Calibration engine
------------------

- **Engine calibrating in the power bench.** The first power and standby benches with the engine's
  synthesised gates set only CAL_DONE's flop at the operating point. Its reset is the synchronised one,
  which the operating point left low, so CAL_DONE fell, the clock gate opened and the engine began a
  calibration (eng_done_v = 0 in the standby run at ff and 125 C). The synchroniser's two flops are now
  set too and the engine's RST_N is held released; eng_done_v reads 1.32 V.
