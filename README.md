# linebank

linebank is a 256-bit static RAM macro on IHP SG13G2 for the line buffer of a duty-cycled image sensor. It stores 64 words of 4 bits in 16 rows of 16 columns with 4:1 bit interleaving. Each bit is a 9T cell with separate write and read ports: a write access device writes the cell while WWLB cuts its feedback, and a two-device read buffer on a per-column virtual ground (VG) keeps the storage nodes off the read bit line. A mode pin selects fast mode (vdd 1.08 to 1.32 V) or low mode (vdd 0.72 to 0.88 V, word lines boosted 0.1 V from the vwl pin), and a sleep pin switches the periphery off while the cells keep their data.

```
 clk ce we a[5:0] d[3:0] sleep rst_n                 ready  q[3:0]
   |                                                  ^      ^
 +-v--------------------------------------------------+------+---+  vddl
 | linebank_seq: core (switched, vddc) and output latches         |
 +--+-----------+---------------------+------------------^-------+
    | ra, wlreq | rsel wsel wden rd dr                    | done dwl pgood
 +--v-------+   |                                   +----+-----+
 | decoder  |<--+-- wlen (delayed) -----------------| timer    |<- mode
 +--+-------+                                       +----------+
    | x                vddp / vwlp (switched)
 +--v-----+ +---------------------------------------+  +-------------+
 |wldriver|=| array: 16 columns of 16 bitcells,     |->| colmux x4   |-> sense x4 -> dout
 |  x16   | | precharge and vgswitch in each column |<-| (read/write)|<- wdriver x4
 +--------+ +---------------------------------------+  +-------------+
   wwlbdriver x4 on vwl, vgctl x4, powergate (headers, clamps, ready), seqgate (core header)
```

The sequencer's flops and access logic sit in a core on their own supply, vddc, behind a header in `seqgate` that turns off in sleep. The output latches, the isolation gates and the ready gate stay on vddl. The core is held clear while sleep is high and until a detector sees vddc back up, and its outputs into blocks that stay powered are forced low meanwhile.

One column of 16 cells with its RBL precharge, WBL pull-up and VG switch is drawn by `scripts/draw_column.py` from the kit's device PCells, and every macro bench simulates its extracted netlist (capacitance only). The bit cell alone is written as well, and the SNM and write benches simulate its extraction.

## Results

Every figure below is from one `.ci/run` on a clean clone of commit aa75b3b, at the corner and sample that gave the worst value. The macro's benches simulate the drawn column's extracted netlist (capacitance only) inside the schematic of the rest, which `signoff` reports as "on the schematic", and the SNM and write benches simulate the extracted bit cell. The read, wake, sleep and back-to-back benches run the synthesised sequencer as transistors. The pattern and power benches run it as a `d_cosim` co-simulation of the same RTL, because a pattern run would otherwise pass 30 minutes and because active power is taken without the sequencer. Rows not met, and the parts not built yet, are listed in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Checkerboard, 16 inverse words written and read, half-selected cells kept, both modes, typical corner | at most 0 | 0 | bits | tt mode=0 | met on the schematic |
| Checkerboard, 16 inverse words written and read, half-selected cells kept, both modes, every corner | at most 0 | 0 | bits | tt mode=0 | met on the schematic |
| Read access time, fast mode, VDD 1.08 V | at most 6 | 3.839 | ns | ss_cold mode=0 temp=-20 vdd=1.08 | met on the schematic |
| Read access time, low mode, VDD 0.72 V | at most 40 | 21.967 | ns | ss_cold mode=1 temp=-20 vdd_low=0.72 | met on the schematic |
| Read access time, low mode, VDD 0.68 V | at most 60 | 32.488 | ns | ss_cold mode=1 temp=-20 vdd_low=0.68 | met on the schematic (stretch) |
| Hold SNM at 0.72 V, virtual ground at its hold level, least of the mismatch samples | at least 120 | 224.91 | mV | ff_hot temp=85 vdd=0.72 sample 18 | met |
| Wake from sleep to first correct read, VDD 1.08 V | at most 20 | 13.808 | ns | ss_cold mode=0 temp=-20 vdd=1.08 | met on the schematic |
| Sleep current of the whole macro, VDD 0.8 V, 85 C, fast corner | at most 1 | 0.74794 | uA | ff_hot mode=1 temp=85 vdd_low=0.8 | met on the schematic |
| Active power, 20 MHz alternating reads and writes, VDD and VWL, typical corner, 1.2 V | at most 100 | 27.332 | uW | tt mode=0 vdd=1.2 | met on the schematic |
| Sequencer reset test in Icarus: outputs left unknown after reset | at most 0 | 0 |  | tt | met |
| Write-1: q's ceiling above INV1's trip, every mismatch sample, both modes | at least 0 | 112.75 | mV | ss_cold mode=1 sample 5 | met on the schematic |
| Write-1: word line rising to qb falling, fast mode, at the slow corners, every mismatch sample | at most 3 | 2.0733 | ns | ss_cold mode=0 sample 5 | met on the schematic |
| Write-1: word line rising to qb falling, low mode, at the slow corners, every mismatch sample | at most 30 | 26.87 | ns | ss_cold mode=1 sample 5 | met on the schematic |
| Half-selected zero in the written row: INV1's trip above q's peak, every mismatch sample, both modes | at least 0 | 150.97 | mV | ss_cold mode=1 sample 22 | met on the schematic |
| Writes of 1, 0 and 1 leave the cell right, every mismatch sample, both modes | at least 1 | 1 |  | tt mode=0 sample 1 | met on the schematic |
| Cells lost over sleep and wake in low mode at 0.72 V, ce held high through sleep | at most 0 | 0 | cells | tt mode=1 temp=-20 vdd_low=0.72 | met on the schematic |
| First read after sleep in low mode at 0.72 V, a word of the farthest row whose zeros discharge their bit lines and whose ones find them precharged | at most 0 | 0 | bits | tt mode=1 temp=-20 vdd_low=0.72 | met on the schematic |
| An access at every edge at 10 MHz in low mode, 0.72 V, reads after writes to the same row: wrong bits and cells | at most 0 | 0 | bits | ss_cold mode=1 | met on the schematic |
| An access at every edge at 50 MHz in fast mode, 1.08 V, reads after writes to the same row: wrong bits and cells | at most 0 | 0 | bits | ss_cold mode=0 | met on the schematic |

The read-margin rows were left out of that run's configuration by mistake. Their figures come from `signoff sim` runs of bench read_margin with 30 samples at ss_cold and ff_hot in both modes, on the same design:

| Row | Limit | Worst | Unit | Where |
|---|---|---|---|---|
| Read of a 1: sense input above its own trip as the output latch closes | at least 100 | 306.6 | mV | ss_cold mode=1 sample 15 |
| Read of a 0: sense input below its own trip one sense delay before the latch closes | at least 100 | 369.0 | mV | ss_cold mode=1 sample 13 |
| Bits held wrong by the output latches | at most 0 | 0 | bits | every sample |

The drawn column's own configuration, `signoff/column.toml`, gave SIGNOFF PASS in the same `.ci/run`: zero DRC errors in the kit's deck, LVS matched for the column and the bit cell, and its row on the extracted column at every corner:

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Fast-mode read of row 15: rwl15 at half supply to rbl at the sense trip (52 % of vdd), the other 15 rows holding qb low, read mux load on rbl | at most 1.6 | 0.51947 | ns | ss_cold | met |

In sleep at ff, 85 C, 0.8 V the macro draws 0.583 uA from vdd, 0.045 uA from vwl and 0.121 uA from vddl (`signoff sim` of bench sleep there, the same design). The back-to-back bench's latest end of an access, rd or wden low after its clock edge, is 60.6 ns of the 100 ns cycle in low mode at ss_cold and 11.3 ns of 20 ns in fast mode (`signoff sim` runs of bench backtoback at ss_cold). The read access at ss_cold, 0.72 V moved from 17.4 ns in the previous landing to 22.0 ns, with the column's extracted wiring on the bit lines and the clock gate in front of the sequencer's core.

## Using it

On a fresh machine with the tools below, from the project root:

    make all && signoff sim signoff/linebank.toml pattern --corner tt --at mode=0
    make test

The first builds the sequencer netlist, the co-simulation image and the column's layout, and simulates the pattern at the typical corner in fast mode. The second installs pytest into a virtual environment under `build/` and runs the project's tests. `.ci/run` does both, measures LU.b and the wide-metal spacing rules on the drawn column with the project's own script (`make rules`, described in `doc/rule_check.rst`), and then runs `signoff run` on every configuration in `signoff/`: `signoff/linebank.toml` for the macro and `signoff/column.toml` for the drawn column (DRC, LVS, extraction and the row `rbl_discharge`).

The project needs `signoff`, the machine's sign-off command, which runs every bench at its corners and holds each figure to the specification's limits in `signoff/linebank.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`. It also needs ngspice 45 with the kit's OSDI models and `d_cosim`, Icarus Verilog, Yosys with `read_slang`, KLayout with its Python module, Python 3 with its `venv` module, and the kit under `$PDK_ROOT/ihp-sg13g2`.

## Layout

![The drawn column, row 0 on the left](doc/column.png)

The column is 5.35 um wide and 65.09 um tall, 348 um² inside its drawn outline, or 21.8 um² a bit with its precharge and VG switch. The bit cell alone is 5.35 um by 3.165 um, 16.9 um². Cells alternate in mirror so that neighbouring rows share the vss rail, its contact and the substrate tie, and each cell has its own WBL and RBL contacts, so all 16 load their bit lines alike. WBL, RBL, VG, WWLB and the vdd and vss straps run along the column on Metal2, with the vss strap between RBL and VG. WWL, RWL and vdd run across on Metal3, and vss on Metal1, so that columns abut side by side. N-well ties sit below row 0, between rows 7 and 8 and above row 15. `signoff run signoff/column.toml` reports 368.4 um² for the column, because the VG pull-up's well reaches 0.31 um past the outline.

For comparison, the kit's own SRAM macro RM_IHPSG13_1P_256x8 (2,048 bits) has a Liberty area of 17,547 um², 8.57 um² a bit with its periphery. A bit of the drawn column takes two and a half times that, before the rest of the periphery is counted, because the 9T cell is drawn under the logic rules.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | input | An access starts at a rising edge. |
| ce | input | Access enable, sampled at the rising edge of clk. |
| we | input | Write when high, read when low. |
| a[5:0] | input | a[5:2] row, a[1:0] word in the row. Bit b of word m is column 4b+m. |
| d[3:0] | input | Write data. |
| q[3:0] | output | Read data, valid from the access time after a read's edge until the next read's edge, held in sleep, 0 after reset. |
| mode | input | Low for fast mode, high for low mode. Changed only while idle. |
| sleep | input | High keeps the cells and switches the periphery off. Changed only while idle. |
| rst_n | input | Asynchronous reset, active low. |
| ready | output | High when the periphery is powered and an access may start. |
| vdd, vwl, vddl, vss | supply | Cells and periphery; word-line supply (vdd, or vdd + 0.1 V in low mode); sequencer; ground. |

The SPICE port order of `linebank` is `clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 mode sleep rst_n ready vdd vwl vddl vss`.

## Files

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block; `column.spice` and `array.spice` are written by `scripts/gen_array.py` |
| `rtl/linebank_seq.sv` | the sequencer, synthesised by `make seq` onto the kit's cells (`scripts/synth_seq.tcl`, `scripts/seq_spice.py`) into `build/linebank_seq.spice` |
| `benches/` | ngspice decks; the `.inc` files are written by `scripts/gen_benches.py`; `benches/blocks/` holds one design bench a block |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the scripts and the generated checks, and the sequencer's Icarus testbenches |
| `scripts/draw_column.py`, `scripts/plot_column.py` | the column's layout (`make layout`, into `build/gds/`) and its picture `doc/column.png` (`make plot`) |
| `scripts/rule_check.py` | LU.b and the wide-metal spacing rules, measured on a GDS (`make rules`) |
| `scripts/crossings.py` | every block bench at the crossings of the specification's ranges (`make crossings`), written to `doc/crossings.rst` |
| `tests/faults/` | planted faults, each a patch that `signoff` applies to a copy |
| `doc/` | the design review table, the notes on design failures, the crossing runs and the rule script |

## CPU time

Time of each bench's runs in that `.ci/run` (commit aa75b3b, clean clone, empty HOME, 8 cores, one ngspice thread a run), from each run's deck to the last line of its log. A run uses one core, so this is its CPU time. The whole of `.ci/run` took 85.5 minutes of wall time, with about 600 minutes of CPU in the macro's benches, and exited 0.

| Bench | Runs | Median a run | Longest run | Total |
|---|---|---|---|---|
| pattern | 10 | 23.6 min | 25.8 min (ss_cold, low mode) | 235 min |
| read | 30 | 227 s | 308 s (fs_hot, low mode, 0.68 V) | 117 min |
| wake | 20 | 277 s | 319 s | 94 min |
| write | 300 | 15.5 s | 24 s | 79 min |
| backtoback | 3 | 17.2 min | 17.2 min | 51 min |
| power | 1 | 13.4 min | 13.4 min | 13.4 min |
| sleep | 1 | 6.2 min | 6.2 min | 6.2 min |
| snm | 300 | 0.5 s | 0.7 s | 2.6 min |
| logic | 1 | under 1 s | | |

The read-margin bench, left out of that run, takes 15 to 20 s a run in `signoff sim` (120 runs, about 35 minutes of CPU). The column's configuration takes under 30 s, its planted fault included.

No run reached 30 minutes. CI missed its 75-minute limit and its aim of 45 minutes. Pattern runs hold 40 % of the CPU time. The back-to-back runs started last in that run, after the 300 write runs, and left the other cores idle for their last 15 minutes, so the rows are now ordered to start them first. The write bench costs 2.7 times its earlier 6 s a run, because each run now simulates the timer to take its window.
