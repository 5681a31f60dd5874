# linebank

linebank is a 256-bit static RAM macro on IHP SG13G2 for the line buffer of a duty-cycled image sensor. It stores 64 words of 4 bits in 16 rows of 16 columns with 4:1 bit interleaving. Each bit is a 9T cell with separate write and read ports: a write access device writes the cell while WWLB cuts its feedback, and a two-device read buffer on a per-column virtual ground (VG) keeps the storage nodes off the read bit line. A mode pin selects fast mode (vdd 1.08 to 1.32 V) or low mode (vdd 0.72 to 0.88 V, word lines boosted 0.1 V from the vwl pin), and a sleep pin switches the periphery off while the cells keep their data.

```
 clk ce we a[5:0] d[3:0] sleep rst_n                 ready  q[3:0]
   |                                                  ^      ^
 +-v--------------------------------------------------+------+---+  vddl
 | linebank_seq: pin registers, access control, output latches   |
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
   wwlbdriver x4 on vwl, vgctl x4, powergate (headers, clamps, ready)
```

## Results

RESULTS_TABLE

## Using it

On a fresh machine with the tools below, from the project root:

    make all && signoff sim signoff/linebank.toml pattern --corner tt --at mode=0
    make test

The first builds the sequencer netlist and the co-simulation image and simulates the pattern at the typical corner in fast mode; the second runs the project's tests. `.ci/run` does both and then `signoff run` on every configuration in `signoff/`.

The project needs `signoff`, the machine's sign-off command, which runs every bench at its corners and holds each figure to the specification's limits in `signoff/linebank.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`. It also needs ngspice 45 with the kit's OSDI models and `d_cosim`, Icarus Verilog, Yosys with `read_slang`, Python 3 with pytest, and the kit under `$PDK_ROOT/ihp-sg13g2`.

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
| `doc/` | the design review table and the notes on design failures |

## CPU time

CPU_TABLE
