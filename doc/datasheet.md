# PITRAM datasheet

PITRAM is a 256-bit single-port SRAM macro (16 words of 16 bits) for register and scratch storage on IHP
SG13G2. It runs from one supply VDD of 1.08 to 1.32 V at 100 MHz over -40 to 125 C, with a second supply
VDDL 0.2 V below VDD. The 16 rows form four partitions of four words. Each partition's cells and wordline
drivers sit on their own rail, which a break-before-make pMOS header pair connects to VDDH (= VDD) or to
VDDL. After reset, a calibration engine margin-tests every partition on VDDL and keeps it there only if
every cell passes, so a partition with a weak cell runs on VDDH and the others save power on VDDL.

Every figure below names the run that made it and says whether it comes from a schematic, the drawn
array's extraction (with the periphery as schematic), the margin model or the routed engine. All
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
| clock to valid Q, partition on VDDL, worse of Q rising and falling | 1.80 ns (27 C) | 2.92 ns (ss, 1.08 V, 125 C) | `read` at ss, tt and ff from -40 to 125 C (`make access-temperature`), extracted array |
| clock to valid Q in the whole-macro run | 1.78 ns | 2.77 ns (ss) | `function` at each corner, extracted array, clean-clone `.ci/run` of commit 9be5071 |

![Access time against temperature](access_temperature.png)

The plot is made by `doc/plot_access.py` from `make access-temperature` (read bench, extracted array, the
partition on VDDL, each corner at its own VDD). Access grows by 2.7 % at ss and 19 % at ff from -40 to
125 C. The specification's bar is 5 ns at ss, with a stretch bar of 3.5 ns.

## Rows of the specification

<!-- rows begin -->
<!-- rows end -->

The corners are tt (1.20 V, 27 C), ss (1.08 V, -40 C), ff (1.32 V, 125 C), sf (1.08 V, -40 C) and fs
(1.08 V, 125 C). Rows marked "project" are our own design rows, and stretch rows gate nothing. The read
SNM, hold SNM and write margin rows are mean - 3 sigma of 40 fixed-seed mismatch samples on the schematic
bitcell. "Extracted array" means the drawn array's capacitance-only extraction with the periphery as
schematic.

## Calibration

![Partition rails and CAL_DONE in the function run at tt](calibration.png)

After RST_N is released the engine writes the inverse checkerboard into every partition at once on VDDH,
moves every partition to VDDL, and tests one partition at a time. It writes the checkerboard and its
inverse and reads each word back as a margin read (GUARD = 1). In a margin read the wordline opens about
0.9 ns (tt) before precharge is released, so the cell is read-stressed with its bitlines at VDD, and the
sense amplifier is strobed early from the short tap with a designed offset against the expected bit. A
partition with any failing bit moves to VDDH and gets its last pattern rewritten there. CAL_DONE then
rises and the engine's clock is gated off until the next reset.

Calibration writes every word, so the array holds the last calibration pattern (0xAAAA in rows 0 and 2 of
each partition, 0x5555 in rows 1 and 3) when CAL_DONE rises, and any data from before the reset is lost.

The plot shows the function run at tt (extracted array) with one weak cell at row 6, column 4, a
pull-down threshold lowered to the middle of the window in which the cell flips on a long read on VDDL
but not on VDDH. Partition 1 fails its margin reads and moves to VDDH, and the other three stay on VDDL.
It is made by `make plots` (`doc/plot_calibration.py`) from the raw file of `make` on a clean clone of
commit 8b48188. In the clean-clone `.ci/run` of commit 9be5071 the same run took 78 cycles at all five
corners, put partition 1 alone on VDDH, and read every word right afterwards.

A cell that passes calibration at one supply or temperature can still flip on a normal read at another,
because the margin read's stress does not yet cover the drift of read stability across the range (see
Open items).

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

The figures come from `signoff sim signoff/pitram.toml model --corner C` at each corner, as CI runs it.
Each corner's temperature is that of the corner (27, -40, 125, -40 and 125 C), and VDDL is VDD - 0.2 V.

![Read and hold SNM against the cell rail at tt](model_snm.png)

![Partition yield against the cell rail](model_yield.png)

Both plots are made by `make plots` (`doc/plot_model.py`) from the model runs of {{model_plot_run}}.

The array's share of standby current is small. At ff and 125 C the model gives 1.94 uA for the 256 cells
(bitline leakage included) and the four headers, the mean over mismatch. The standby bench gives 7.5 uA
for the core on the extracted array without mismatch, and 8.3 uA more for the routed engine with its
clock gated. The engine's 283 kit cells leak more than the 256 bitcells and their headers together. The drawn array alone on its extraction draws
1.30 uA (array_standby, bitlines fed apart, no mismatch).

`make rail-levels` runs the dynamic programme of the same paper (Section III-C) on the fs model for a
64 x 64 array in 16 partitions of 256 cells. At an array yield of 0.999 our cell already passes at the
lowest rail of the fit (0.75 V at fs, 125 C), so the three chosen levels collapse to 0.75, 0.76 and
0.77 V. The model is not used below that rail.

## Layout and area

![Drawn array with its four header pairs](layout.png)

The bitcell array and its four header pairs are drawn by `layout/pitram_array.py` (gdstk) under the kit's
ordinary logic rules. KLayout DRC with the kit's deck is clean and LVS (Magic and netgen) matches 1,648
devices (`signoff run signoff/pitram_array.toml`). The 6T cell is 4.76 x 1.36 um.

| block | area | per bit | source |
|---|---|---|---|
| PITRAM bitcell | 6.47 um2 | 6.47 um2 | drawn |
| PITRAM array with its four header pairs | 114.6 x 25.9 um = 2,972 um2 | 11.6 um2 | drawn |
| PITRAM calibration engine, routed | 9,344 um2 core, 4,462 um2 of cells | | OpenROAD flow |
| kit SRAM RM_IHPSG13_1P_256x16_c2_bm_bist, whole macro | 28,127 um2 | 6.87 um2 | its datasheet |
| kit SRAM RM_IHPSG13_1P_64x64_c2_bm_bist, whole macro | 50,489 um2 | 12.33 um2 | its datasheet |

The kit's figures are those of its own datasheets for the 1-port SRAM macros of 256 x 16 and 64 x 64 bits
(area, 1.08 to 1.32 V, -55 to 125 C). They hold the whole macro with its periphery, which our area does
not: the decoder, column circuits, control and engine of PITRAM are not drawn yet. At 256 bits the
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

- The guard band across conditions. Calibration runs once, at the supply and temperature of the reset. A
  cell whose read stability drifts across the range can pass calibration cold or at 1.32 V and flip on a
  normal read hot or at 1.08 V. `make crossing` (schematic) leaves 10 of 20 calibration-to-use pairs
  open, worst by +139.8 mV of pull-down threshold (ff, calibrated at -40 C and used at 125 C). Until this
  is closed, a system that must hold its data across a large temperature change should calibrate near
  its operating temperature (pulse RST_N once the die is warm), which rewrites every word.
- The run-time bar. A whole-macro run costs 2.91 to 3.30 s of CPU per simulated ns against our bar of
  1.5 s, so CI takes about 80 minutes.
- Not characterised: pin setup and hold, Q's drive and load range, and power outside 100 MHz at tt. No
  Liberty, LEF or Verilog view ships yet, and only the array and its headers are drawn.
