# PITRAM

PITRAM is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V). Its
16 rows form four partitions of four words, and each partition has its own virtual array rail (VVDD). A
break-before-make pMOS header pair connects that rail to VDDH (= VDD) or to VDDL (= VDD - 0.2 V). After
reset a calibration engine tests every partition on VDDL with guard-banded margin reads and keeps it there
only if every cell passes, so a partition with a weak cell runs on VDDH and the rest save power on VDDL.
The integrator's view (pins, timing, hand-off, every row with its figures, the margin model, area) is
`doc/datasheet.md`.

```
                 CLK RST_N CE WE A[3:0] D[15:0]
                         |
          +--------------+-----------------------------+
          |          pitram_ctrl                       |<--- CAL_ACT, CAL_CE, CAL_WE, CAL_A, CAL_ALL,
          |  pins or engine, registers, strobes        |     CAL_D, GUARD from the engine
          +--+----------+-------------+------------+---+
       WLEN  |   PRE_N  |     WPULSE  |   SAE      | START
          +--v-------+  |  +----------v--+      +--v-----------+
          |rowdec    |  |  |writedrv x16 |      |pitram_delay  |
          +--+-------+  |  +------+------+      | normal/short |
             |DEC0..15  |         |             +--------------+
          +--v-------+  | +-------v-----------------------------+
          |wldrv x16 |  +->precharge x16                        |
          | (on VVDD)|    |                                     |
          +--+-------+    |  partition 0: rows 0-3   <- header0 |<-- SELH0
             | WL0..15    |  partition 1: rows 4-7   <- header1 |<-- SELH1      VDD (VDDH)
             +----------->|  partition 2: rows 8-11  <- header2 |<-- SELH2      VDDL
                          |  partition 3: rows 12-15 <- header3 |<-- SELH3
                          +-------+-----------------------------+
                                  | BL/BLB x16
                          +-------v--------+     +-------------+
                          | pitram_sa x16  |---->| pitram_dout |---> Q[15:0], DONE (column 0)
                          | margin mode    |     |   x16       |
                          +----------------+     +------+------+
                                                        | Q
          +---------------------------------------------v----+
          | pitram_cal (engine): sync, patterns, margin reads |---> CAL_DONE, RAIL[3:0] (= SELH)
          +---------------------------------------------------+
```

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | 100 MHz, every access starts at the rising edge |
| RST_N | in | active low, released through a two-flop synchroniser in the engine, starts a calibration |
| CE, WE | in | access enable and write (1) or read (0), ignored while CAL_DONE is 0 |
| A[3:0] | in | word address (A[3:2] partition, A[1:0] row) |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held until the next read (during calibration it shows the engine's own reads) |
| CAL_DONE | out | 0 during reset and calibration, then 1 |
| RAIL[3:0] | out | 1 where the partition runs on VDDH |
| VDD, VDDL, VSS | supply | periphery and VDDH, the low array rail, ground |

## Operation

After RST_N is released the engine writes the checkerboard's inverse into every partition at once on
VDDH, moves every partition to VDDL, and then tests one partition at a time: checkerboard and inverse are
written and each word is read back with GUARD = 1. In a margin read the wordline opens about 0.9 ns (at tt)
before precharge is released and is driven to VDD rather than to the partition's rail, 0.2 V above VDDL,
so the cell is read-stressed harder than in any normal read, with its bitlines held at VDD. The sense
amplifier is then strobed from the short tap with a designed offset against the expected bit (50.75 mV at
ss to 145.25 mV at ff). Every normal read underdrives its wordline below the partition's own rail (at tt
104 mV under VDDL and 120 mV under VDDH, `weak_cell` bench), and is strobed from the normal tap (D11),
where it integrates at least
0.45 of a margin read's split (guard_band). A cell that passes calibration at any supply and temperature
of the range therefore holds on a normal read at any other (`make crossing`, below). A
partition with any failing bit moves to VDDH and gets its last pattern rewritten there. CAL_DONE then
rises, the engine's clock is gated off until the next reset, and the pins own the array. The engine
compares a read's word at the second clock edge after it issued the read.

### Hand-off

Calibration takes a number of cycles that depends on how many partitions fail, as the logic bench
prints it (`logic`, RTL with a behavioural array):

| failing partitions | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| cycles from the reset release to CAL_DONE | 73 | 78 | 82 | 86 | 90 |

Accesses at the pins before CAL_DONE rises are ignored, and Q keeps the last word that the engine read
until the first read from the pins. A system must therefore wait for CAL_DONE rather than count cycles.

Calibration runs once, at the supply and temperature of the reset, and holds for the whole range: in
`make crossing` a cell that passes the margin read at one corner of the range (1.08 or 1.32 V by -40 or
125 C) holds on a long read at each of the other three, at each of the five processes, by at least
18.8 mV of pull-down threshold shift (tt, calibrated at 1.32 V and -40 C, used at 1.08 V and 125 C), in
60 of 60 pairs, against the project's bar of 10 mV. The table is in `doc/design_notes.rst` (attempt 4).
The wordline driver and the cell are schematic there, and the column leaves their extractions.

## Results

Figures come from ngspice 45 with the kit's PSP models. The bitcell, column and control benches simulate
schematics (with the kit's junction areas and estimated wire loads). The read, standby, power, delay and
function benches simulate the capacitance-only extractions of the drawn array and of the drawn precharge,
write driver and output latch, with the rest of the periphery (the sense amplifier among it) as schematic,
and are marked "extracted" below. The run that made each figure is named beside it, as `signoff sim
signoff/pitram.toml BENCH --corner C`, a make target, or the `.ci/run` on a clean clone of commit f81c374
(6,418 s on 8 cores), from which the table's figures come unless it names another run. Only `signoff
run`, whose last line reads SIGNOFF PASS, signs a design off. That run ended SIGNOFF PASS for the macro, the drawn array and each of the four drawn column leaves. Two items of our own stay open in
`signoff/pending`, which no signoff row judges: the run-time bar (out of reach after four attempts) and
the drawn sense amplifier's extraction in the macro's benches.

The function bench is one whole-macro run a corner. It finds the corner's weak-cell window, plants the
window's middle in the cell at row 6, column 4, and runs reset, calibration, 16 reads of the last
calibration pattern, 16 writes of address-unique words and 16 reads.

| figure | limit | tt | worst corner | run |
|---|---|---|---|---|
| words wrong after calibration, write and read (function.errors) | 0 | 0 | 0 at all five | `function` (extracted array, precharge, write driver and output latch) |
| calibration length (function.cal_cycles) | at most 80 | 78 | 78 at all five | `function` (extracted array, precharge, write driver and output latch) |
| partitions on the wrong rail (function.rail_errors) | 0 | 0 (VVDD1 at 1199.8 mV, the others at 1000.0 mV) | 0 at all five | `function` (extracted array, precharge, write driver and output latch) |
| words wrong right after calibration (function.read_errors) | 0 | 0 | 0 at all five | `function` (extracted array, precharge, write driver and output latch) |
| weak cell's bit after the last read of its word differs from the written 0 (function.weak_bit_errors) | 0 | 0 | 0 at all five | `function` (extracted array, precharge, write driver and output latch) |
| weak-cell window, middle shift of the pull-down threshold (function.dvt_mv, function.window_mv) | project row, at least 5 mV wide | -484.4 to -457.0 mV, -470.7 mV | 15.6 mV wide at ff (-336.7 to -321.1 mV) | `function` (schematic bitcell and wordline driver) |
| read access in the function bench, clock to Q (function.t_access_ns) | | 2.03 ns | 3.09 ns (ss); 1.60 ns at ff | `function` (extracted array, precharge, write driver and output latch) |
| read access, clock to Q (read.t_access_ns) | at most 5 ns (stretch 3.5) | | 3.34 ns (ss, 125 C); 3.20 ns at -40 C | `read --corner ss` (extracted array, precharge, write driver and output latch) |
| read SNM on VDDL, mean - 3 sigma of 40 (snm_read.snm_mv) | at least 60 mV | 145.6 mV | 94.5 mV (fs) | `snm_read` (schematic) |
| hold SNM on VDDL, mean - 3 sigma of 40 (snm_hold.snm_mv) | at least 150 mV | 340.8 mV | 282.3 mV (fs) | `snm_hold` (schematic) |
| write margin, mean - 3 sigma of 40 (write_margin.wm_mv) | at least 100 mV | 291.1 mV (VDDL), 392.1 mV (VDDH) | 147.9 mV (sf, VDDL) | `write_margin` (schematic) |
| standby current, ff and 125 C (standby.i_standby_ua) | at most 40 uA (stretch 20) | | 16.5 uA, of which 8.3 uA the routed engine | `standby --corner ff` (extracted array, precharge, write driver and output latch, routed engine) |
| power at 100 MHz (power.p_mw) | at most 0.35 mW | 0.341 mW, of which 3.2 uW the routed engine | | `power --corner tt` (extracted array, precharge, write driver and output latch, schematic sense amplifier, routed engine) |
| normal-read split through pitram_ctrl (delay.split_normal_mv) | at least 72 mV | 866.4 mV | 452.4 mV (ss) | `delay` (precharge, write driver and output latch extracted) |
| guard band, normal over margin-read split (delay.normal_guard_ratio) | at least 0.45 | 0.787 | 0.476 (ss) | `delay` (precharge, write driver and output latch extracted) |
| extra precharge releases (delay.pre_glitches) | 0 | 0 | 0 at all five | `delay` (precharge, write driver and output latch extracted) |
| margin-read split (delay.split_guard_mv) | goal above the margin offset | 1100.8 mV | 908.1 mV (sf) | `delay` (precharge, write driver and output latch extracted) |
| designed margin offset (sa_offset.guard_offset_mv) | stretch at most 250 mV | 83.75 mV | 145.25 mV (ff), 50.75 mV (ss) | `sa_offset` (schematic) |
| sense-amplifier offset sigma, 40 samples (sa_offset.offset_mv) | goal 12 mV | 8.4 mV | | `sa_offset --corner tt` (schematic) |
| margin read of a full split, firm GUARD, worst of 40 samples (sa_full_split.right_min) | at least 0.1 V | 0.92 V | 0.44 V (ss) | `sa_full_split` (schematic; tt in CI; the other four corners as `signoff sim` on commit d9783c3, the same circuit) |
| latch decided to precharge back (read.sense_margin_ps) | stretch at least 100 ps | | 969.1 ps (ss, 125 C, nominal), 1073.6 ps at -40 C; 994.7 ps worst of 20 mismatch samples at -40 C | `read --corner ss` (extracted array, precharge, write driver and output latch); `make read-mismatch` (20 of 20 samples ran, with the sense amplifier's extraction as well, see `doc/design_notes.rst`) |
| engine testbench (logic.failures, logic.unknown_outputs) | 0, 0 | 0, 0 | | `logic` (RTL in Icarus) |
| margin model against the transistors, mean read SNM at the held-out 0.88 V (model.read_snm_err_mv) | at most 10 mV | 0.24 mV | 1.20 mV (ss) | `model` (model fitted to schematic sweeps) |
| model's read SNM at 0.88 V, mean - 3 sigma (model.read_snm_3sigma_mv) | project row, at least 70 mV | 145.3 mV | 94.8 mV (fs) | `model` (model fitted to schematic sweeps) |
| routed engine: setup slack, hold slack, DRC markers (flow) | at least 0, at least 0, 0 | | 2.64 ns (slow), 0.077 ns (fast), 0 | `flow` on `make flow` (routed engine) |
| drawn array alone: standby, rail error (array_standby, array_rails) | at most 2 uA, 10 mV | 0.0058 uA, 0.0001 mV | 1.30 uA, 0.011 mV (ff) | `signoff run signoff/pitram_array.toml` (extracted) |

The power figure is for alternating writes and reads in which each address-unique word is read back at
the next edge, over addresses stepping by five through all four partitions, with every partition on VDDL
and the sense amplifier as its schematic. With every bit toggling on each access the power row is missed.

The corners are those of `signoff/pitram.limits.toml`: tt (1.2 V, 27 C), ss (1.08 V, -40 C), ff (1.32 V,
125 C), sf (1.08 V, -40 C) and fs (1.08 V, 125 C). The engine's share of power and standby current comes
from the routed engine of `make flow`, with one extracted capacitor a net.

The margin branch of the sense amplifier was redesigned (S4 in `doc/design_review.rst`). The first
branch, a fixed current with its gates at VDD, read a strong cell wrong once the high bitline was kicked
down by its own input device, and passed in the macro only because GUARDR dipped. The branch is now a
skew device beside each input device whose gate is switched onto the bitline that the cell should hold
high, and the `sa_full_split` bench holds it to reading a full split right in 40 samples at every corner
(a planted fault with the fixed branch must fail it). The designed offset is lower than before (50.75 mV
at ss to 145.25 mV at ff). With the branch gates low in normal reads and the stress delay running only in
margin reads, the power row is met (fourth attempt, `doc/design_notes.rst`). The guard band across
conditions is closed by a boosted margin read and an underdriven normal read (third attempt,
`doc/design_notes.rst`).

![Partition rails and CAL_DONE in the function bench at tt](doc/calibration.png)

The plot is made by `doc/plot_calibration.py` (as `make plots` does from the raw file of `make`) from the
raw file of the function run at tt in the clean-clone `.ci/run` of commit 7036d66 (extracted array,
precharge, write driver and output latch), the run in the table. The weak cell sits in row 6, so partition 1 fails its margin reads and moves to
VDDH at about 405 ns, while the other three stay on VDDL. CAL_DONE rises after 78 cycles, and the pins
then read, write and read the array.

### Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and the row named
beside it must fail there.

| patch | slip | row that fails |
|---|---|---|
| `sense_timing.patch` | both sense taps taken after the first stage of the delay chain | guard_band |
| `fixed_margin_branch.patch` | the margin branch of the sense amplifier back to a fixed current | margin_full_split |
| `cell_ratio.patch` | the pull-down sized at the access width (cell ratio 1) | read_snm_target and model_read_snm_target (fs) |
| `engine_partition_bits.patch` | the engine takes a failing read's partition from the row bits | logic_bench |
| `layout_vvdd_strap.patch` | one VVDD strap shorted to VDD in the drawn array | LVS (`signoff/pitram_array.toml`) |
| `sa_drain_wiring.patch` | one input device of the drawn sense amplifier with an extra Metal3 finger on its drain | sa_offset_drawn (`signoff/pitram_sa.toml`) |

The cell-ratio slip still meets the specification's read SNM floor (66.9 mV at fs against 60 mV), so the
project holds read SNM at 70 mV on the transistors and on the model's prediction, 10 mV above the floor,
which is the model's agreement allowance.

## Drawn array

The bitcell array and its four header pairs are drawn by `layout/pitram_array.py` (gdstk) under the kit's
ordinary logic rules. The 6T cell is 4.76 x 1.36 um (6.47 um2 a bit), its two halves mirrored, and
neighbouring cells share bitline, VSS, VCELL contacts and substrate ties. Bitlines run on Metal2, VSS on
Metal1 along the column edges, and each wordline is poly strapped to Metal3 in every cell. Each partition
has one Metal4 VVDD strap over its rows and its header, whose two 10-finger switches sit side by side
beside the break-before-make logic. The block is 114.6 x 25.9 um (2,972 um2, 11.6 um2 a bit with the
headers).

| check | result | run |
|---|---|---|
| KLayout DRC (kit deck) | no violation | `signoff run signoff/pitram_array.toml` |
| LVS (Magic and netgen) | 1,648 devices and 59 ports match | same |
| extraction, capacitance only | 1,036 fF of wiring, 4.3 to 4.7 fF a bitline, 22 to 34 fF a wordline | same |
| LU.b, N+ active to a substrate tie | 2.10 um (rule 20 um) | `make layout` (`layout/rules.py`) |
| wide-metal spacing | Metal1 0.490 um (rule 0.22), Metal3 and Metal4 0.300 um (rule 0.24) | same |

The read, standby, power and function benches simulate this extraction in place of the
schematic array. The planted fault of the layout (one VVDD strap shorted to VDD) is caught by LVS.

## Drawn column slice

The four leaves of a column are drawn at the array's 4.76 um pitch, one short gdstk script each
(`layout/pitram_precharge.py`, `pitram_writedrv.py`, `pitram_sa.py`, `pitram_dout.py`), and stack below
the array in that order: BL and BLB come straight down on Metal2 (x = 0.63 and 4.13 um in column 0, odd
columns mirrored as in the array), the control lines (PRE_N, WPULSE, SAEG and GUARDR) run on Metal3 from
edge to edge across the 16 slices, the VDD and VSS rails on Metal1 edge to edge, the column's data line
(the write driver's D and the sense amplifier's DEXP, both DR of pitram_ctrl) on Metal4 over the centre
line, and Q and DONE leave the lower edge on Metal2. Each leaf has its own configuration of kind analog in `signoff/`, with DRC,
LVS and one row on the block alone at tt, ss and ff, each ending SIGNOFF PASS (`signoff run
signoff/pitram_LEAF.toml`, extracted, capacitance only):

| leaf | size | DRC | LVS | wiring | row | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|
| pitram_precharge | 4.76 x 2.40 um (11.4 um2) | no violation | 3 devices, 4 ports | 2.0 fF | precharge_restore: both bitlines back within 10 mV of VDD after a full write swing, at most 1.0 ns | 0.313 ns | 0.425 ns | 0.243 ns |
| pitram_writedrv | 4.76 x 4.52 um (21.5 um2) | no violation | 5 devices, 6 ports | 4.4 fF | write_vddh: a cell on VDDH written within WPULSE through pitram_ctrl and the wordline driver | written | written | written |
| pitram_sa | 4.76 x 20.55 um (97.8 um2) | no violation | 27 devices, 9 ports | 32.4 fF | sa_offset_drawn: offset with no mismatch, both input orders, at most 2 mV | 0.55 mV | 0.33 mV | 0.86 mV |
| | | | | | sa_offset_sigma_drawn: offset sigma over 40 samples, at most 12 mV | 8.72 mV | | |
| pitram_dout | 4.76 x 7.83 um (37.3 um2) | no violation | 14 devices, 6 ports | 7.1 fF | dout_delay: OUT to Q with the Q load, at most 0.4 ns | 0.209 ns | 0.372 ns | 0.133 ns |

A column slice is 4.76 x 35.3 um (168.0 um2), and the 16 slices 76.2 x 35.3 um (2,688 um2). The corners
are tt (1.2 V, 27 C), ss (1.08 V, -40 C) and ff (1.32 V, 125 C); the sigma row runs at tt. The sense
amplifier is the matched block: its input pair, latch pairs, skew devices and reset devices are
mirror images about the column's centre line with the same gate orientation, each finger row ends in
dummy gates, BL and BLB are wired alike, and the precharge equaliser sits on the same axis. The planted
fault `tests/faults/sa_drain_wiring.patch` gives one input device's drain an extra finger of Metal3
across the slice, and sa_offset_drawn fails on it (4.5 to 9.8 mV over the three corners).

`signoff/pitram.toml` lists the precharge, write driver and output latch with their layouts, so every
bench of the macro that uses them (the function, read, standby, power, delay, margin-read and crossing
benches among them) simulates their extraction. The sense amplifier's extraction is not listed there
yet: with it the power bench at tt gives 0.359 mW against the row's 0.35 mW, since its 32 fF of wiring
a slice switches in every access (0.341 mW with its schematic). It stands in `signoff/pending`
(sa-extraction-in-macro) until its wiring is cut.

![Drawn array with its headers and the 16 column slices below it](doc/layout.png)

## Building and testing

```
make            # set-up, then the whole macro at tt (about 90 minutes on one core) with its results
make test       # set-up, pytest, signoff run on every configuration in signoff/, then signoff/pending
```

Both start with `make setup`, which installs the Python packages of `requirements.txt`, compiles the
engine for d_cosim, synthesises its gates and draws the array and the column leaves. signoff extracts
the drawn blocks when a bench needs them. The tools of the Tools table must be on the machine. `make test` is the test command,
and `.ci/run` installs `make` and pip, checks the tools and calls it. Other make targets:

| target | what it does |
|---|---|
| `setup` | Python packages, the engine and its gates, the routed engine, the drawn array and column leaves |
| `flow` | the engine through the kit's stock OpenROAD flow (`flow/run.sh`, about 1.5 minutes), with its routed SPICE netlist |
| `layout` | draws the array with its headers and the four column leaves into `build/layout/` and measures LU.b and the wide-metal spacing on each |
| `generated` | types out the array netlist and the bench stimuli |
| `sizing` | gm/ID and FO4 tables, committed under `sizing/` |
| `plots` | the calibration plot from the raw file of the run that `make` leaves, the access plot from `access-temperature`, the model plots from the last `make test`, the layout picture |
| `datasheet` | the datasheet's table of rows from the last `make test` |
| `access-temperature` | the read bench at ss, tt and ff from -40 to 125 C |
| `model-runs` | the model bench at the five corners, one after the other |
| `rail-levels` | rail levels of a 64 x 64 array chosen by dynamic programming on the fs model |
| `cpu-time` | one function run at tt on one thread, with its CPU seconds per simulated ns |
| `options-compare` | the function bench at tt with the whole-macro options and with gear at reltol 1e-4, side by side |
| `read-mismatch` | the read bench at ss over 20 fixed-seed mismatch samples |
| `crossing` | margin read at each corner of the supply and temperature range against a long read at each other one, 60 pairs over the five processes |
| `calibrate-raised` | the function run at tt with the other weak-cell shift |

### Run time

The function bench is the costly unit, one whole-macro transient of 1,285 ns a corner on one ngspice
thread, and signoff runs one job a core, so the five runs start together and the rest of CI fits beside
them. The function command prints its own wall and CPU seconds, the CPU per simulated ns and ngspice's
counts from `rusage all`. From the clean-clone `.ci/run` of commit f81c374 (8 cores; extracted array,
precharge, write driver and output latch):

| corner | wall | CPU | CPU a simulated ns | accepted / rejected points | Newton iterations |
|---|---|---|---|---|---|
| tt | 5,442 s | 5,436 s | 4.23 s | 30,752 / 10,944 | 158,313 |
| ss | 5,619 s | 5,612 s | 4.37 s | 30,467 / 11,513 | 163,450 |
| ff | 5,265 s | 5,259 s | 4.09 s | 31,027 / 10,708 | 154,381 |
| sf | 5,411 s | 5,403 s | 4.21 s | 30,336 / 10,916 | 159,366 |
| fs | 4,969 s | 4,961 s | 3.86 s | 28,131 / 9,760 | 144,885 |

The five runs took 26,671 s of CPU. The same runs of commit 7036d66, on the same circuit and deck, had
the same time points and iterations and took 25,087 s, so the same work costs some 6 % more CPU from
one run to another on this machine. They needed about as many Newton iterations as the runs of commit
c40a864 with every column leaf as schematic (157,441 at tt), but 29 % more CPU at tt (3,930 s there), so
the extracted leaves cost time in each iteration, not more iterations; why each iteration costs that much
more was not measured. The whole `.ci/run` took 6,418 s (107 minutes), over the aim of 100 minutes
and inside CI's 120: set-up (109 s), the macro's rows (5,638 s, set by the ss run) and its planted
faults (670 s). `make signoff` runs the macro's configuration on 7 jobs and the configurations of the
drawn array and of the four column leaves one after the other on the eighth, beside it; they took
1,334 s there. The clean-clone `.ci/run` of commit e59ea2e, the same circuit with those configurations
after the macro's, the delay bench at reltol 1e-4 and the model bench at a 2 mV step, took about
7,260 s, over CI's 120 minutes (`doc/design_notes.rst`, whole macro). The clean-clone `.ci/run` of
commit 6e9cc1e, with the same benches, figures and iterations, took 6,761 s (113 minutes), its function
runs 4.08 to 4.63 s of CPU a simulated ns: the same work varies by about 6 % in CPU from run to run here.

The clean-clone `.ci/run` of commit c40a864, before the diagonal and the drawn column, ran the five at
2.81 to 3.18 s a simulated ns in 19,378 s of CPU. That whole `.ci/run` took 5,004 s and 25,553 s of CPU:
set-up, the ss run, then the planted faults that signoff runs after the rows side by side (751 s) and the
drawn array's configuration. The model bench took about 152 s of CPU a corner beside the function runs. The
clean-clone `.ci/run` of commit 7f02eb9, before the guard band, took 5,016 s and 26,063 s of CPU, its
function runs 2.81 to 3.22 s of CPU a simulated ns.
The clean-clone `.ci/run` of commit 9be5071, before the model and the flow, took 4,736 s with the same
solver counts, 2.91 to 3.30 s of CPU a simulated ns, and a solver probe beside it.

The earlier clean-clone `.ci/run` of commit af311d4 ran the same bench with a 1 ns largest step. It took
4,463 s and 22,794 s of CPU, the function runs 3,546 s (fs) to 4,076 s (ss) of wall time at 2.76 to
3.17 s of CPU a simulated ns, and the run at ff stopped with "timestep too small" at 964.975 ns, the
clock edge of the first write from the pins. The 0.25 ns largest step cost about 6 % more CPU. The bar
of 1.5 s a simulated ns is not met (run-time in `signoff/pending`). Nearly all of the time is device
load of the kit's PSP model (92 %), so the cost follows the Newton iterations. We found two causes of
the rejected time points and the numerical stops:

- The engine's d_cosim model and its bridges make ngspice cut trtol to 1 for the whole circuit, so the
  trtol of the option line never applied. Raising it back (the control variable xtrtol) removes most
  rejections but not the iterations.
- Every cell of the symmetric array left the operating point at its metastable point and tipped over
  later, which stopped some runs with "timestep too small" and drew crowbar current. Every bench now
  starts the cells from a set state.

Trapezoidal integration at reltol 5e-3 needed about 40 % fewer iterations, but stopped the calibrate
bench (now part of the function bench) at ss. Damped trapezoidal integration (xmu 0.45) ran that deck at
ss 1.7 times faster past that point and stopped at 590.5 ns, and gear at reltol 5e-3 stopped it at sf at
569.3 ns. The whole-macro deck therefore stays at gear and reltol 2e-3 in `benches/macro_options.inc`.
The measurements are in `doc/design_notes.rst`. The next lever is the cost of one run, its device count
(the kit flops of pitram_ctrl are 832 of about 4,200 devices) and its simulated length.

`make -j 2 options-compare` holds the function bench at tt at these options against gear at reltol 1e-4
(extracted array, the circuit before the skew margin branch of S4 and the STRESS flop; not rerun on them):

| figure | chosen options | gear, reltol 1e-4 | difference |
|---|---|---|---|
| errors, cal_cycles | 0, 73 | 0, 73 | |
| RAIL0 to RAIL3 | low | low | |
| VVDD0 to VVDD3 at the end, lowest during accesses | 1.000 V, 0.9819 V | 1.000 V, 0.9821 V | 0.00 %, -0.03 % |
| access in the function bench | 2.053 ns | 2.030 ns | +1.13 % |

`make cpu-time` gave 4,463 s of CPU for the 1,125 ns of that run, 3.97 s a simulated ns, with seven other
simulations on the machine (same circuit as the comparison above). Neither target was run on the merged
function bench.

## Tools

| tool | use |
|---|---|
| ngspice 45 with d_cosim | every bench, the engine co-simulated through Icarus |
| Icarus Verilog 13 | the engine under d_cosim and its own testbench |
| Yosys with the slang front end | the engine's unplaced gates and the flow's synthesis |
| OpenROAD with OpenROAD-flow-scripts | the engine through the kit's stock flow (`$FLOW_HOME`, platform ihp-sg13g2) |
| KLayout, Magic, netgen | the kit's DRC deck, extraction and LVS of the drawn blocks, run by signoff |
| signoff 1.6 | the sign-off command: corners, sample runs, limits and the pending list |
| Python 3 with pytest, numpy, matplotlib, gdstk | measurement scripts, generators, sizing sweeps, tests |
| IHP SG13G2 kit | models and standard cells under `$PDK_ROOT/ihp-sg13g2` |

## Files

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit per leaf block, the generated array, the core and the top level |
| `rtl/` | the calibration engine, its d_cosim wrapper, its testbench and its synthesis script |
| `flow/` | the engine's flow settings, constraints, run script, figures and routed-netlist writer |
| `model/` | the margin model, its sweep command and the rail-level programme |
| `layout/` | the gdstk scripts that draw the array and the four column leaves, the rule measurements and the layout plot |
| `benches/` | ngspice decks, one per figure, and their generated stimuli |
| `scripts/` | measurement scripts (access time, SNM, weak-cell window, the function and crossing commands, run comparison, CPU time) |
| `sizing/` | gm/ID and FO4 sweeps and their generated tables |
| `signoff/` | the locked limits, the macro's configuration, the configurations of the drawn array and of each drawn column leaf, and the pending list |
| `doc/` | the datasheet, design notes, the design review table and the plot scripts |
| `tests/` | pytest cases for the scripts and generators, their inputs, and the planted faults |
| `requirements.txt` | the Python packages that the scripts and tests import |
