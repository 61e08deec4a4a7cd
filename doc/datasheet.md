# PITRAM datasheet

PITRAM is a 256-bit single-port SRAM macro (16 words of 16 bits) for register and scratch storage on IHP
SG13G2. It runs from one supply VDD of 1.08 to 1.32 V at 100 MHz over -40 to 125 C, with a second supply
VDDL 0.2 V below VDD. The 16 rows form four partitions of four words. Each partition's cells and wordline
drivers sit on their own rail, which a break-before-make pMOS header pair connects to VDDH (= VDD) or to
VDDL. After reset, a calibration engine margin-tests every partition on VDDL and keeps it there only if
every cell passes, so a partition with a weak cell runs on VDDH and the others save power on VDDL.

Every figure below names the run that made it and says whether it comes from a schematic, the
extraction of the drawn array, precharge, write driver and output latch (with the rest of the periphery,
the sense amplifier among it, as schematic), the margin model or the routed engine. All
simulations are ngspice 45 with the kit's PSP models.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD (periphery and VDDH) | 1.08 | 1.20 | 1.32 | V |
| VDD - VDDL | | 0.20 | | V |
| junction temperature | -40 | 27 | 125 | C |
| clock frequency | | 100 | 100 | MHz |

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock; every access starts at the rising edge |
| RST_N | in | active low; its release (through a two-flop synchroniser) starts a calibration |
| CE | in | access enable, sampled at the rising edge, ignored while CAL_DONE is 0 |
| WE | in | 1 for a write, 0 for a read, sampled with CE |
| A[3:0] | in | word address; A[3:2] is the partition, A[1:0] the row in it |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held until the next read |
| CAL_DONE | out | 0 from reset until calibration ends, then 1 |
| RAIL[3:0] | out | 1 where a partition runs on VDDH |
| VDD | supply | periphery, engine and VDDH |
| VDDL | supply | low array rail, VDD - 0.2 V |
| VSS | supply | ground |

Inputs are registered at the rising edge of CLK. Every bench drives them half a period (5 ns) before the
edge through a kit buffer, and the setup and hold times of the pins are not characterised.

## Timing

A read or a write takes one cycle. Q of a read issued at edge N is valid t_access after edge N and holds
until the next read. A write has no output event.

```
            N               N+1             N+2
CLK     ____/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\____
CE      ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________
WE      ____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________
A       ==X== read A0 ======X== write A1 ===X=============
D       ====================X== D1 =========X=============
Q       ===== old ======X======= Q(A0) ===================
                |<----->|
                t_access
```

Calibration starts when RST_N is released and lasts a fixed number of cycles for a given number of failing
partitions. The engine drives the core during that time and ignores the pins.

```
RST_N   ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
engine      | sync | inverse pattern  | partition 0 | 1 | 2 | 3 | rewrite on VDDH |
RAIL[3:0]   1111   1111               0000 -> set to 1 for each failing partition
CAL_DONE ___________________________________________________________________/‾‾‾‾
pins        ignored ........................................................| accesses
```

| failing partitions | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| cycles from RST_N released to CAL_DONE | 73 | 78 | 82 | 86 | 90 |

The cycle counts come from the `logic` bench (RTL with a behavioural array). The whole-macro `function`
run has one failing partition and takes 78 cycles at every corner. A system must wait for CAL_DONE instead
of counting cycles: accesses before it are ignored, and Q shows the last word that the engine read until
the first read from the pins. Pulling RST_N low at any time restarts calibration, with every rail back on
VDDH.

| timing figure | typ (tt) | worst | run |
|---|---|---|---|
| clock to valid Q, partition on VDDL, worse of Q rising and falling | | 3.34 ns (ss, 1.08 V, 125 C); 3.20 ns at -40 C | `read` at ss, extracted array, precharge, write driver and output latch, clean-clone `.ci/run` of commit 7036d66 |
| clock to valid Q in the whole-macro run | 2.03 ns | 3.09 ns (ss) | `function` at each corner, extracted array, precharge, write driver and output latch, clean-clone `.ci/run` of commit 7036d66 |

![Access time against temperature](access_temperature.png)

The plot is made by `doc/plot_access.py` from `make access-temperature` (read bench, extracted array, the
partition on VDDL, each corner at its own VDD) on the circuit before the 0.80 um diode, the D11 tap and
the drawn column (0.30 um diode, D9, 1.93 ns at tt and 27 C, 3.14 ns at ss and 125 C); it was not rerun
since. Access grew by 4.0 % at ss and 19 % at ff from -40 to 125 C there. The specification's bar is 5 ns at ss, with a stretch bar of 3.5 ns.

## Rows of the specification

<!-- rows begin: generated by doc/datasheet_rows.py from the clean-clone .ci/run of commit f81c374, do not edit -->
| row | what | limit | typical (tt) | worst | where | source |
|---|---|---|---|---|---|---|
| `function_tt` | whole macro (analog blocks as transistors, logic as RTL), one weak cell, after calibration: 16 words written, 16 read back, words wrong | at most 0 words | 0 words | 0 words | tt | extracted array |
| `function` | whole macro, one weak cell, after calibration: 16 words written, 16 read back, words wrong, at every corner | at most 0 words | 0 words | 0 words | all 5 runs | extracted array |
| `read_access` | clock to valid Q, partition on VDDL, worse of Q rising and falling (extracted array once drawn) | at most 5 ns |  | 3.34 ns | ss temp=125 | extracted array |
| `read_access_stretch` (stretch) | stretch: clock to valid Q at the slow corner | at most 3.5 ns |  | 3.34 ns | ss temp=125 | extracted array |
| `read_snm` | read SNM, cell and wordline on VDDL, VDD 1.08 V, mean - 3 sigma of 40 fixed-seed samples | at least 60 mV | 145.6 mV | 94.5 mV | fs vdd=1.08 | schematic |
| `hold_snm` | hold SNM, cell on VDDL, VDD 1.08 V, mean - 3 sigma of 40 fixed-seed samples | at least 150 mV | 340.8 mV | 282.3 mV | fs vdd=1.08 | schematic |
| `write_margin` | bitline-sweep write margin, cell on VDDL (on_vddh = 0) and on VDDH (on_vddh = 1), mean - 3 sigma of 40 samples | at least 100 mV | 291.1 mV | 147.9 mV | sf on_vddh=0 | schematic |
| `calibration_cycles` | the function run at 100 MHz, one weak cell: clock cycles from reset release to CAL_DONE | at most 80 cycles | 78 cycles | 78 cycles | all 5 runs | extracted array |
| `calibration_rails` | partitions whose RAIL differs from the expected (weak cell's partition on VDDH, the others on VDDL) | at most 0 partitions | 0 partitions | 0 partitions | all 5 runs | extracted array |
| `calibration_reads` | of 16 reads right after calibration, words that differ from the last calibration pattern | at most 0 words | 0 words | 0 words | all 5 runs | extracted array |
| `standby` | VDD plus VDDL current, all partitions on VDDL, clock stopped (extracted array once drawn) | at most 40 uA |  | 16.5 uA | ff temp=125 | extracted array |
| `standby_stretch` (stretch) | stretch: standby current at the fast corner, 125 C | at most 20 uA |  | 16.5 uA | ff temp=125 | extracted array |
| `power` | VDD plus VDDL power at 100 MHz, alternating reads and writes, after calibration | at most 0.35 mW | 0.341 mW | 0.341 mW | tt | extracted array |
| `model_read_snm` | \|model - transistors\| of the mean read SNM on VDDL at a rail voltage held out of the fit | at most 10 mV | 0.239 mV | 1.2 mV | ss | model |
| `logic_bench` | self-checking Icarus bench of the calibration engine around a behavioural model of the array | at most 0 checks |  | 0 checks | one run | RTL |
| `logic_reset` | outputs still unknown (x or z) after reset, in Icarus | at most 0 outputs |  | 0 outputs | one run | RTL |
| `flow_setup` | worst setup slack of the routed engine at the slow and fast Liberty corners, 5% derate, 100 MHz | at least 0 ns |  | 2.64 ns | one run | routed engine |
| `flow_hold` | worst hold slack of the routed engine at the slow and fast Liberty corners, 5% derate | at least 0 ns |  | 0.0772 ns | one run | routed engine |
| `flow_violations` | detailed-route DRC markers of the routed engine | at most 0 markers |  | 0 markers | one run | routed engine |
| `weak_cell_flips_vddl` (project) | bitcell with the tt window's middle shift flips on a long read on VDDL | at least 1 flips | 1 flips | 1 flips | tt | schematic |
| `weak_window` (project) | width of the shift window in which the function run's weak cell flips on a normal read on VDDL and holds on VDDH | at least 5 mV | 27.3 mV | 15.6 mV | ff | extracted array |
| `weak_cell_holds_vddh` (project) | bitcell with the tt window's middle shift holds on a long read on VDDH | at most 0 flips | 0 flips | 0 flips | tt | schematic |
| `weak_cell_kept` (project) | the weak cell's stored bit after the last read of its word differs from the bit written | at most 0 bits | 0 bits | 0 bits | all 5 runs | extracted array |
| `split_normal_read` (project) | bitline split at SAEG on a normal read through pitram_ctrl and the delay chain, nominal cell on VDDL | at least 72 mV | 866.4 mV | 452.4 mV | ss | schematic |
| `guard_band` (project) | normal-tap split over margin-read split of one nominal cell on VDDL, through pitram_ctrl | at least 0.45 ratio | 0.787 ratio | 0.476 ratio | ss | schematic |
| `precharge_glitches` (project) | precharge releases beyond one per access, in a write, a margin read, a normal read and a margin read | at most 0 releases | 0 releases | 0 releases | all 5 runs | schematic |
| `sense_margin` (stretch) | worst time from a column's latch deciding (\|OUT - OUTB\| past VDD/2) to precharge returning, every column and read | at least 100 ps |  | 1073.6 ps | ss | extracted array |
| `read_snm_target` (project) | read SNM, cell and wordline on VDDL, VDD 1.08 V, mean - 3 sigma of 40 fixed-seed samples, design target | at least 70 mV | 145.6 mV | 94.5 mV | fs vdd=1.08 | schematic |
| `model_read_snm_target` (project) | model's mean - 3 sigma of read SNM on VDDL at 0.88 V and the corner's temperature, design target | at least 70 mV | 145.3 mV | 94.8 mV | fs | model |
| `split_normal` (stretch) | bitline split at SAE, normal tap, nominal cell on VDDL | at least 72 mV | 866.4 mV | 452.4 mV | ss | schematic |
| `split_guard` (stretch) | bitline split at SAE, short tap, nominal cell on VDDL | at least 40 mV | 1100.8 mV | 908.1 mV | sf | schematic |
| `guard_offset` (stretch) | designed sense-amplifier offset against DEXP with GUARD = 1 | at most 250 mV | 83.8 mV | 145.2 mV | ff | schematic |
| `sa_offset_sigma` (stretch) | sense-amplifier input offset with GUARD = 0, sigma of 40 fixed-seed samples | at most 12 mV | 8.4 mV | 8.4 mV | tt | schematic |
| `margin_full_split` (project) | OUT - OUTB with the cell's sign, 0.95 ns after SAE, margin read of a full split on floating 4.5 fF bitlines, both DEXP | at least 0.1 V | 0.92 V | 0.92 V | tt sample 9 | schematic |
<!-- rows end -->

The power figure is for alternating writes and reads in which each address-unique word is read back at the
next edge, over addresses stepping by five through all four partitions, with every partition on VDDL and the
sense amplifier as its schematic. With every bit toggling on each access the power row is missed.

The corners are tt (1.20 V, 27 C), ss (1.08 V, -40 C), ff (1.32 V, 125 C), sf (1.08 V, -40 C) and fs
(1.08 V, 125 C). Rows marked "project" are our own design rows, and stretch rows gate nothing. The read
SNM, hold SNM and write margin rows are mean - 3 sigma of 40 fixed-seed mismatch samples on the schematic
bitcell. "Extracted array" means the capacitance-only extraction of the drawn array, precharge, write
driver and output latch, with the rest of the periphery, the sense amplifier among it, as schematic.

## Calibration

![Partition rails and CAL_DONE in the function run at tt](calibration.png)

After RST_N is released the engine writes the inverse checkerboard into every partition at once on VDDH,
moves every partition to VDDL, and tests one partition at a time. It writes the checkerboard and its
inverse and reads each word back as a margin read (GUARD = 1). In a margin read the wordline opens about
0.9 ns (tt) before precharge is released and is driven to VDD, 0.2 V above a VDDL partition's rail, so the
cell is read-stressed harder than in any normal read with its bitlines at VDD, and the sense amplifier is
strobed early from the short tap with a designed offset against the expected bit. A
partition with any failing bit moves to VDDH and gets its last pattern rewritten there. CAL_DONE then
rises and the engine's clock is gated off until the next reset.

Calibration writes every word, so the array holds the last calibration pattern (0xAAAA in rows 0 and 2 of
each partition, 0x5555 in rows 1 and 3) when CAL_DONE rises, and any data from before the reset is lost.

The plot shows the function run at tt (extracted array) with one weak cell at row 6, column 4, a
pull-down threshold lowered to the middle of the window in which the cell flips on a long read on VDDL
but not on VDDH. Partition 1 fails its margin reads and moves to VDDH, and the other three stay on VDDL.
It is made by `doc/plot_calibration.py` from the raw file of the function run at tt in the clean-clone
`.ci/run` of commit 7036d66 (extracted array, precharge, write driver and output latch). In that run
calibration took 78 cycles at all five corners, put partition 1 alone on VDDH, and read every
word right afterwards.

### Guard band across supply and temperature

Calibration runs once, at the supply and temperature of the reset, and its decision holds over the whole
range. Every normal read underdrives its wordline below the partition's own rail (at tt 104 mV under VDDL
and 120 mV under VDDH, `weak_cell` bench, 0.80 um diode), while the margin read boosts it to VDD, so the
margin read is the harder read at any pair of conditions. The figures below come from the schematic cell, wordline
driver and control, with the column leaves as each item says.

- Crossing (`make crossing`, the four column leaves extracted): the shallowest pull-down threshold shift that the margin read rejects at
  one corner of the range (1.08 or 1.32 V by -40 or 125 C), minus the deepest that holds a long read at
  another, for all 60 ordered pairs of those corners at the five processes. Every pair is below -10 mV;
  the closest is -18.8 mV (tt, calibrated at 1.32 V and -40 C, used at 1.08 V and 125 C), and that
  diagonal is -18.8 to -24.0 mV at the five processes. The table is in `doc/design_notes.rst`.
- Boost (`make boost`, margin_read bench, the precharge, write driver and output latch extracted): the
  selected wordline reaches 1.080 V at ss and 1.320 V at ff during the stress, 200 mV above the
  partition rail, and a margin read pushes 2.84 fC (ss) and 1.82 fC (ff) back into VDDL through its
  driver.
- Cold calibration (`make cold-calibration`, whole macro at ff, 1.32 V, -40 C, extracted array, on the
  circuit before the 0.80 um diode and the D11 tap; not rerun since): a weak
  cell that holds on a normal read at -40 C but flips on one at 125 C fails the margin read, its
  partition ends on VDDH, and every read afterwards is right.
- Over-rejection (`make over-rejection`, 80 fixed-seed mismatch samples a corner, sigma at the upper
  end of its 95 % interval): a nominal cell is rejected with probability at most 8.9e-6 (fs, 1.08 V,
  125 C), so at least 99.94 % of partitions stay on VDDL, and the model's expected cell standby moves by
  less than 0.001 uA. At the other corners the probability is 2.6e-8 (ff, 125 C) or below 1e-18. Table
  in `doc/design_notes.rst`.
- What it costs: the underdrive and the later normal tap (D11) slow a read; at ss the read bench gives
  3.20 ns at -40 C and 3.34 ns at 125 C (extracted array, precharge, write driver and output latch;
  `signoff sim ... read --corner ss`, in CI). Power at tt rose from 0.333 mW (0.30 um diode, D9) to
  0.337 mW with all leaves schematic and 0.341 mW with the three leaves extracted (power bench).

## Margin model

The margin model (`model/pitram_model.py`) fits the mean and sigma of read and hold SNM against the cell
rail and temperature by least squares on a few polynomial terms, as in Singh et al., "Modeling and
Optimization Techniques for Yield-Aware SRAM Post-Silicon Tuning", Section IV-A. The `model` bench feeds
it at each corner: 40 fixed-seed mismatch samples of the schematic bitcell and header at rails of 0.75 to
1.35 V in 0.1 V steps and at -40, 27 and 125 C, with the bitlines at the rail plus 0.2 V, as VDD stands
above VDDL. The rail of 0.88 V (VDD 1.08 V) is simulated on the same seeds and held out of the fit. The
cell passes when its read SNM is above 60 mV and its hold SNM above 150 mV, the specification's floors,
and a partition's yield is that probability to the power 64.

| figure (model, fitted to schematic sweeps) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| error of the mean read SNM at 0.88 V, held out (mV) | 0.27 | 1.19 | 0.23 | 0.18 | 0.29 |
| predicted read SNM, mean - 3 sigma at 0.88 V (mV) | 145.4 | 164.3 | 97.8 | 178.6 | 94.8 |
| the same from the 40 samples (mV) | 145.7 | 163.0 | 97.5 | 178.8 | 94.5 |
| predicted hold SNM, mean - 3 sigma at 0.88 V (mV) | 339.8 | 364.7 | 287.0 | 371.7 | 282.6 |
| partition failure probability at the corner's VDDL | 3e-46 | 1e-42 | 8e-16 | 2e-52 | 9e-11 |
| array standby, 256 cells and 4 headers on VDDL (uA) | 0.008 | 0.0003 | 1.94 | 0.0012 | 0.61 |

The figures come from the model bench in the clean-clone `.ci/run` of commit 7f02eb9, and
`signoff sim signoff/pitram.toml model --corner C` gives the same to the last digit.
Each corner's temperature is that of the corner (27, -40, 125, -40 and 125 C), and VDDL is VDD - 0.2 V.

![Read and hold SNM against the cell rail at tt](model_snm.png)

![Partition yield against the cell rail](model_yield.png)

Both plots are made by `make plots` (`doc/plot_model.py`) from the model runs of the clean-clone `.ci/run`
of commit 7f02eb9. The dots are the 40 samples of each grid point, the lines the fit, the dashed lines
mean - 3 sigma, and the circles the held-out point.

The array's share of standby current is small. At ff and 125 C the model gives 1.94 uA for the 256 cells
(bitline leakage included) and the four headers, the mean over mismatch. The drawn array alone on its
extraction draws 1.30 uA (array_standby, bitlines fed apart, no mismatch). The standby bench gives 7.5 uA
for the core on the extracted array without mismatch, and 8.3 uA more for the routed engine with its
clock gated, so the engine's 283 kit cells leak more than the bitcells and headers together.

`make rail-levels` runs the dynamic programme of the same paper (Section III-C) on the fs model for a
64 x 64 array in 16 partitions of 256 cells. At an array yield of 0.999 our cell already passes at the
lowest rail of the fit (0.75 V at fs, 125 C), so the three chosen levels collapse to 0.75, 0.76 and
0.77 V. The model is not used below that rail.

## Layout and area

![Drawn array with its headers and the 16 column slices below it](layout.png)

The bitcell array and its four header pairs are drawn by `layout/pitram_array.py` (gdstk) under the kit's
ordinary logic rules. KLayout DRC with the kit's deck is clean and LVS (Magic and netgen) matches 1,648
devices (`signoff run signoff/pitram_array.toml`). The 6T cell is 4.76 x 1.36 um.

The column slice is drawn at the same 4.76 um pitch, one script a leaf (`layout/pitram_precharge.py`,
`pitram_writedrv.py`, `pitram_sa.py`, `pitram_dout.py`), and stacks below the array with BL and BLB
straight down on Metal2. Each leaf ends SIGNOFF PASS on its own configuration (`signoff run
signoff/pitram_LEAF.toml`): KLayout DRC clean, LVS matched, and one row on the block alone on its
capacitance-only extraction at tt, ss and ff:

| leaf | row (limit) | tt | ss | ff |
|---|---|---|---|---|
| pitram_precharge | bitlines within 10 mV of VDD after a full write swing (at most 1.0 ns) | 0.313 ns | 0.425 ns | 0.243 ns |
| pitram_writedrv | cell on VDDH written within WPULSE (written) | written | written | written |
| pitram_sa | offset with no mismatch, both input orders (at most 2 mV) | 0.55 mV | 0.33 mV | 0.86 mV |
| pitram_sa | offset sigma over 40 samples (at most 12 mV) | 8.72 mV | | |
| pitram_dout | OUT to Q with the Q load (at most 0.4 ns) | 0.209 ns | 0.372 ns | 0.133 ns |

The sense amplifier's input pair, latch pairs, skew and reset devices are mirror images about the
column's centre line, with dummy gates at the ends of each finger row. The macro's benches simulate the
extraction of every drawn leaf but the sense amplifier, which stands as its schematic (Open items).

| block | area | per bit | source |
|---|---|---|---|
| PITRAM bitcell | 6.47 um2 | 6.47 um2 | drawn |
| PITRAM array with its four header pairs | 114.6 x 25.9 um = 2,972 um2 | 11.6 um2 | drawn |
| PITRAM column slice (precharge, write driver, sense amplifier, output latch) | 4.76 x 35.3 um = 168.0 um2 (11.4, 21.5, 97.8, 37.3 um2) | | drawn |
| PITRAM 16 column slices | 76.2 x 35.3 um = 2,688 um2 | 10.5 um2 | drawn |
| PITRAM calibration engine, routed | 9,344 um2 core, 4,462 um2 of cells | | OpenROAD flow |
| kit SRAM RM_IHPSG13_1P_256x16_c2_bm_bist, whole macro | 28,127 um2 | 6.87 um2 | its datasheet |
| kit SRAM RM_IHPSG13_1P_64x64_c2_bm_bist, whole macro | 50,489 um2 | 12.33 um2 | its datasheet |

The kit's figures are those of its own datasheets for the 1-port SRAM macros of 256 x 16 and 64 x 64 bits
(area, 1.08 to 1.32 V, -55 to 125 C). They hold the whole macro with its periphery, which our area does
not: the decoder, wordline drivers, delay chain, control and engine of PITRAM are not drawn yet. At 256 bits the
periphery and the engine will dominate PITRAM's area, so the technique pays only in larger arrays.

## Calibration engine

The engine (`rtl/pitram_cal.sv`) goes through the kit's stock OpenROAD flow with sg13g2_stdcell by
`flow/run.sh` (`make flow`), with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners, a 5 % derate and a 10 ns clock. Its clock gate is the kit's sg13g2_lgcp_1. The flow buffers the
outputs but not Q, which comes from the buffered output latches and toggles on every read.

| figure (routed engine, `make flow`) | value |
|---|---|
| worst setup slack, slow and fast corners | 2.64 ns (slow) |
| worst hold slack, slow and fast corners | 0.077 ns (fast) |
| detailed-route DRC markers | 0 |
| cells (fill cells aside) | 283, of which 45 flops |
| routed wire capacitance | 983 fF |
| leakage, slow and fast corners | 0.25 uW, 0.15 uW |

The routed netlist with one capacitor per net from the flow's own extraction (OpenRCX, typical) stands in
the power and standby benches with CAL_DONE set. Its share of the rows is printed apart
(p_engine_mw, i_engine_ua).

## Open items

- The drawn sense amplifier stands as its schematic in the macro's benches: with its extraction the power
  row reads 0.359 mW at tt against 0.35 mW, since its wiring loads the bitlines, SAE and DEXP of every
  column (`signoff/pending`, sa-extraction-in-macro). Its own configuration ends SIGNOFF PASS.

- The run-time bar. A whole-macro run costs 3.64 to 4.11 s of CPU per simulated ns with the drawn
  column leaves (2.81 to 3.22 s before them) against our bar of 1.5 s, so CI took 111 minutes in the
  clean-clone `.ci/run` of commit 7036d66.
- Not characterised: pin setup and hold, Q's drive and load range, and power outside 100 MHz at tt. No
  Liberty, LEF or Verilog view ships yet, and only the array with its headers and the column slice are
  drawn; the row slice, the delay chain, pitram_ctrl and the engine are not.
