linebank datasheet
==================

linebank is a 256-bit static RAM macro on IHP SG13G2 for the line buffer of a duty-cycled image sensor. It stores 64 words of 4 bits in 16 rows of 16 columns with 4:1 bit interleaving, so each row holds four words. Each bit is a 9T cell with separate write and read ports. A mode pin selects fast mode, for short reads, or low mode, which runs at a lower supply for retention and slow reads with its word lines boosted from a supply pin of their own. A sleep pin switches the periphery off while the cells keep their data.

An access starts at a rising clock edge and is then timed by the macro itself, so the clock only has to start accesses and may run slowly or stop between them. Every result below is a simulation. The periphery is a schematic, and one column of 16 cells with its precharge and virtual-ground switch is drawn and extracted.

Block diagram
-------------

::

     clk ce we a[5:0] d[3:0] sleep rst_n              ready q[3:0]
      |  |  |    |      |      |     |                  ^     ^
    +-v--v--v----v------v------v-----v------------------+-----+---+
    | sequencer: core on vddc, switched off in sleep,             |
    | and output latches, isolation and ready gates on vddl       |
    +--+--------------+---------------+----------^---------^------+
       | row address  | selects,      | word-line| done,   | pgood from
       |              | data, enables | request  | dwl     | the power gate
    +--v-------+      |            +--v----------+--+
    | decoder  |<-----+---- wlen --| timer          |<-- mode
    +--+-------+      |            +----------------+
       |              v
    +--v-------+ +---------------------------------+   +--------------+
    | word-line|=| array: 16 columns of 16 cells,  |-->| read mux x4  |--> sense x4 --> dout
    | drivers  | | RBL precharge, WBL pull-up and  |<--| write mux x4 |<-- write driver x4
    |   x16    | | VG switch in each column        |   +--------------+
    +----------+ +---------------------------------+
      WWLB drivers x4 on vwl, VG control x4, power gate (headers, clamps, ready detector)

The sequencer holds the pin registers and the access control. Its core sits behind its own header on vddc and is held clear until vddc is back after sleep. The timer contains a dummy word line with the load of a real row and a delay chain whose length mode selects, and its output ends each access. The power gate holds the headers of the switched supplies, the clamps of the word lines and the detector that tells the sequencer when the periphery is powered (pgood).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - Clock. An access starts at a rising edge.
   * - ce
     - input
     - Access enable, sampled at the rising edge of clk.
   * - we
     - input
     - Write when high, read when low.
   * - a[5:0]
     - input
     - Address. a[5:2] selects the row and a[1:0] the word within the row.
   * - d[3:0]
     - input
     - Write data.
   * - q[3:0]
     - output
     - Read data. Valid from the read access time after a read's clock edge until the next read's clock edge, held in sleep, 0 after reset.
   * - mode
     - input
     - Low selects fast mode, high selects low mode. Changed only while no access is in progress.
   * - sleep
     - input
     - High retains the cells and switches the periphery off. Changed only while no access is in progress.
   * - rst_n
     - input
     - Asynchronous reset, active low. Clears the sequencer, the pin registers and q. Must be low, or sleep high, while the supplies come up.
   * - ready
     - output
     - High when the periphery is powered and restored, the sequencer's core is out of reset and idle, and an access may start at the next edge.
   * - vdd
     - supply
     - Bit cells, and the periphery through the sleep headers.
   * - vwl
     - supply
     - Word-line supply.
   * - vddl
     - supply
     - Sequencer, pin registers and output latches.
   * - vss
     - ground
     -

Bit b of word m in a row is stored in column 4b + m. The SPICE subcircuit is ``linebank`` in ``cells/linebank.spice``, with the port order ``clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 mode sleep rst_n ready vdd vwl vddl vss``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Condition
     - Fast mode (mode low)
     - Low mode (mode high)
   * - vdd
     - 1.08 to 1.32 V
     - 0.72 to 0.88 V
   * - vwl
     - equal to vdd
     - vdd + 0.1 V
   * - vddl
     - equal to vdd
     - equal to vdd
   * - Input levels
     - vss and vdd
     - vss and vdd
   * - clk frequency
     - up to 50 MHz
     - up to 10 MHz
   * - Temperature
     - -20 to 85 C
     - -20 to 85 C

Every supply and every driven line stays at or below 1.32 V. Only vwl and the lines that it drives are driven above vdd, and only in low mode. Nodes that no device drives are coupled past the rails while a word line moves. In fast mode at 1.32 V the node between a cell's read buffer and its read access device rises above 1.32 V in each unselected column of the row being read, and q of a cell just written with a 0 falls below vss as its write word line falls, as does an internal node of the sequencer's flip-flop that marks the end of the window.

The figures of this datasheet hold under the conditions of the project's testbenches. Each input is driven through 200 ohm with 100 ps edges, each q output is loaded with 10 fF, and each supply is fed through 0.5 ohm. ce changes half a clock period before the edge that samples it, and a, we and d change only at edges that start no access.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Fast mode
     - Low mode
   * - Read access time, clk rising to q, both at half supply
     - at most 6 ns at vdd 1.08 V
     - at most 40 ns at vdd 0.72 V
   * - Wake, sleep falling to the first correct read
     - at most 20 ns at vdd 1.08 V
     - not specified

|access|

|wake|

In the diagrams below, x marks an input whose level does not matter or an output that is not valid. The access trace is internal and spans the self-timed window and the restore that follows it.

Read
~~~~

A read of address A followed by an idle edge and a read of address B::

                  read of A           idle edge           read of B
                      |                   |                   |
   clk    ____________/~~~~~~~~~\_________/~~~~~~~~~\_________/~~~~~~~~~\___
   ce     __/~~~~~~~~~~~~~~~~~~~\___________________/~~~~~~~~~~~~~~~~~~~\___
   we     xx\_______________________________________________________________
   a      x<============= A ==============<=============== B ===============
   q      = earlier ==>xxxxxxx<========== word at A ==========>xxxxxxx<= B =
                      |<access>|
   access ____________/~~~~~~~~~~~~~~\________________________/~~~~~~~~~~~~~
   (internal)

q is unknown from a read's edge until the read access time after it and then holds the word until the next read's edge. The internal access lasts from the accepted edge until the columns are restored, and the next accepted edge must follow its end. At the highest clk frequency of each mode this holds with an access at every edge.

Write
~~~~~

A write of data D to address A::

                write of D to A       idle edge
                      |                   |
   clk    ____________/~~~~~~~~~\_________/~~~~~~~~~\_________/~~~~~~~~~\___
   ce     __/~~~~~~~~~~~~~~~~~~~\___________________________________________
   we     xx/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
   a      x<============= A ==============>xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
   d      x<============= D ==============>xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx
   q      ====================== last word read, held ======================
   access ____________/~~~~~~~~~~~~\________________________________________
   (internal)

q keeps the last word read through a write. A read of A at the next accepted edge returns D.

|write|

Sleep and wake
~~~~~~~~~~~~~~

Sleep entered from an idle macro, followed by a wake and the first read::

   sleep  ___/~~~~~~~~~~~~~~~~~~~~~~~~~~\___________________________________
   ready  ~~~~\_______________________________________/~~~~~~~~~~~~~~~~~~~~~
   ce     ___xxxxxxxxxxxxxxxxxxxxxxxxxxx\_____________/~~~~~~~~~\___________
   clk    ___xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx\_________/~~~\_______
   q      ======================== held ========================>xxxxxxx<===
   vddp   ~~~~~\____________________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   (internal)                           |<------------ wake ----------->|

ready falls as sleep rises, and the headers of vddp, vwlp and vddc turn off. On wake, vwlp is switched on only after vddp is up, and ready rises once vwlp is up, a dummy write bit line has been restored, and the sequencer's core is out of reset with its supply good and idle. Until then every output of the core into the periphery is held low. clk may run or stop while sleep is high. ce must be low at every clock edge from the fall of sleep until ready is high. An access may start at any edge once ready is high: the wake testbench starts the clock's rise for its first access 0.12 ns after ready crosses half supply, a read, then a write to another row and a read of it at the next two edges, and checks that each access ends before the next edge.

Functional description
----------------------

Accesses
~~~~~~~~

An access starts at a rising edge of clk with ce high, when ready is high, rst_n is high and no access is in progress. The pin registers load a, we and d at that edge only, and every other edge is ignored. The sequencer then releases the read bit-line precharge of the four addressed columns, selects them in the read or write mux, pulls their virtual ground (VG) low for a read or their WWLB low with the write drivers on for a write, and enables the decoder.

The window that follows is self-timed. The timer's dummy word line rises with the addressed word line, and its delay chain ends the window, whose length mode selects. The word line then falls, and the write drivers, WWLB, VG and precharge are restored in that order. Because the clock only starts accesses, a slow or stopped clock leaves no word line high and no bit line floating.

In a read, each addressed cell whose qb is high discharges its read bit line through its read buffer. The four bit lines pass through the read muxes to inverter senses, and the output latches pass the senses' outputs to q while the window is open and hold them afterwards. The storage nodes see only the gate of the read buffer, so a read disturbs no cell. VG stays at vdd in the other twelve columns, so their read bit lines neither move nor draw current.

In a write, the cells of the four addressed columns have their internal feedback cut by WWLB, and the write word line of the addressed row connects each of them to its write bit line. The other cells of the row see the write word line as well, and the other cells of the addressed columns see WWLB low. Both groups keep their data for the length of the window. In low mode the word lines are driven from vwl, 0.1 V above vdd, which eases the write of a 1 through the cell's NMOS access device.

Modes
~~~~~

Inside the macro, mode only selects the length of the access window in the timer. The supplies are set outside the macro, and whenever an access runs they must be at the levels that Operating conditions gives for the selected mode. mode may change only while no access is in progress. A change of mode together with its supplies has not been simulated.

Sleep
~~~~~

While sleep is high, vddp, vwlp and the sequencer core's supply vddc are switched off. Clamps hold every read and write word line at 0, the WWLB drivers on vwl hold WWLB high, and the cells keep their data on vdd. The output latches on vddl hold q. The sequencer ignores ce while sleep is high, so ce may stay high through sleep and no word line rises on entry, in sleep or on wake.

Reset
~~~~~

rst_n is asynchronous and active low. It clears the sequencer's core, the pin registers and q, and holds ready low. The cells are not cleared, and after power-up they hold no defined data until they are written. A write cut short by reset or by sleep before the cell has flipped can leave the word corrupted.

rst_n must be low, or sleep high, while the supplies come up, and until they are within their operating range. The sequencer's core has no clear of its own at power-up. With sleep low its header is on, so its supply rises with vddl and its detector lets it go at once, and its flops start in any state. A core that starts with a read or write select set and its window flop clear stays busy with its outputs held off, so no access ends and ready stays low until rst_n falls or sleep rises. The power-up testbench starts the macro in that state with rst_n high, resets it after six idle clock edges, and then writes a word and reads it at the first edges after ready (rows ``poweron_model`` and ``poweron_reset_accesses``). Of the other macro testbenches, the pattern, power and sleep testbenches start with rst_n low for two clock periods, the read and back-to-back testbenches start with rst_n high and the core's supply at 0, so that the core is held clear until its supply is up as on a wake, and the wake testbenches start in sleep.

Misuse
~~~~~~

The conditions below break the rules above. The timed model reports each of them with a message and makes q unknown until the next accepted read.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Condition
     - Transistor circuit
     - Timed model's message
   * - A clock edge with ce high while ready is low, sleep low and rst_n high, as after a wake
     - Once the sequencer's core is awake the edge starts an access, which may run before the periphery is powered: q is unknown, and a write may leave its word corrupted.
     - access while ready is low
   * - A clock edge with ce high during an access
     - The edge is ignored and its access is dropped, but one close to the end of an access can start half an access.
     - clock edge with ce high inside an access
   * - mode changed during an access
     - Not simulated.
     - mode changed during an access
   * - sleep changed during an access
     - Not simulated. A write in progress can be lost.
     - sleep changed during an access
   * - rst_n high and sleep low while the supplies come up, with no reset after
     - The core's flops start in any state. One that starts with a select set and its window flop clear holds ready low until rst_n falls or sleep rises.
     - no reset since power-up, state unknown until rst_n is low or sleep high
   * - sleep or mode unknown, or we unknown at an accepted edge, while rst_n is high: any unknown in the sequencer's state
     - Not simulated.
     - state unknown with rst_n high

Power and leakage
-----------------

Active power is taken from vdd and vwl at 20 MHz, 1.2 V and the typical corner, with reads alternating with writes. vddl, which feeds the sequencer, is left out of this figure. A read swings one word line, four VG lines and at most four read bit lines. A write swings one word line, four WWLB lines and four write bit lines, and each half-selected 0 in the written row conducts through the cell for the length of the window.

|power|

In sleep each supply feeds its own part of the macro:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Supply
     - Leaks through in sleep
   * - vdd
     - the 256 cells, the word-line clamps, the always-on inverters that drive the headers, and the vddp header with the periphery behind it
   * - vwl
     - the WWLB drivers, which hold WWLB high, and the vwlp header with the word-line drivers behind it
   * - vddl
     - the output latches, the isolation and ready gates, and the header of the sequencer's core

|sleep|

Sleep current in fast mode has not been simulated. The variation with temperature is shown under Curves in the results.

Bit cell and retention
----------------------

The cell's first inverter drives qb from q and is always connected. The second drives q from qb through a PMOS header gated by the write word line and an NMOS footer gated by WWLB, so a write removes it from the cell. An NMOS access device connects q to the write bit line. The read buffer is an NMOS with its gate on qb and its source on the column's VG, in series with an NMOS read access device on the read bit line. A read therefore never loads the storage nodes, and the read static noise margin equals the hold margin.

|snm|

The butterfly of the cell at 0.72 V is shown under Curves in the results.

Layout
------

.. figure:: column.png

   The drawn column lying on its side, row 0 on the left, made by ``make plot`` from the column's GDS.

One column of 16 cells with its read bit-line precharge, write bit-line pull-up and VG switch is drawn by ``scripts/draw_column.py`` from the kit's device cells under the logic rules. Cells alternate in mirror so that neighbouring rows share the vss rail and its substrate tie. Every macro testbench simulates the extracted column (capacitance only) inside the schematic of the rest of the macro, and the SNM and write testbenches simulate the extracted bit cell.

|area|

The periphery has no layout yet. The macro therefore has no GDS, LEF or abstract for placement, and its pin positions are not defined.

Timed model
-----------

The timed SystemVerilog model serves chip-level simulation. It has the macro's pins except the supplies, and it contains the sequencer's own RTL (``rtl/linebank_seq.sv``, the same source that is synthesised) around a model of the analog blocks that delays each of the sequencer's outputs by the block it drives.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - Contents
   * - ``rtl/linebank.sv``
     - top module ``linebank``, with the checks for misuse, and a package of block delays for each committed parameter file
   * - ``rtl/linebank_analog.sv``
     - block delays, the 64 words of the array, the sense and the write
   * - ``rtl/linebank_seq.sv``
     - the sequencer
   * - ``rtl/linebank_timing_CORNER.svh``
     - block delays of each corner (tt, ss_cold, ff_hot, sf_cold, fs_hot), as ``localparam real`` in ns, generated by ``scripts/model_bench.py``

The model takes 28 real parameters, one for each block delay in each mode (for example ``BITLINE_FAST`` and ``BITLINE_LOW``), all in ns. Each defaults to its figure in a parameter file that is chosen when the model is compiled:

- with no define, the typical corner's file ``rtl/linebank_timing_tt.svh``
- with ``LINEBANK_CORNER=NAME``, the committed file ``rtl/linebank_timing_NAME.svh``, for example ``-DLINEBANK_CORNER=ss_cold``
- with ``LINEBANK_TIMING="PATH"``, any parameter file, such as one that a sign-off run wrote; this takes precedence over ``LINEBANK_CORNER``

Icarus does not expand a macro inside the file name of an include directive, so the model holds one package for each committed corner file (``linebank_timing_tt`` and so on) and ``LINEBANK_CORNER`` picks the package by name. A corner without a package stops the compilation with a syntax error at the model's first parameter. A parameter passed by name overrides its default:

.. code-block:: systemverilog

   linebank memory (.clk, .ce, .we, .a, .d, .q, .mode, .sleep, .rst_n, .ready);

   linebank #(.BITLINE_LOW(5.0)) slow_memory (.clk, .ce, .we, .a, .d, .q, .mode, .sleep, .rst_n, .ready);

With Icarus the model is compiled as follows, with ``rtl`` on the include path. The sequencer's RTL sets no time unit and takes the model's 1 ns / 1 ps, so it follows the model's files::

   iverilog -g2012 -I rtl -DLINEBANK_CORNER=ss_cold -o sim.vvp \
       rtl/linebank_analog.sv rtl/linebank.sv rtl/linebank_seq.sv YOUR_BENCH.sv

The parameter file of each corner is written by the model testbench (``scripts/model_bench.py``) in every sign-off run. At each corner and temperature of the row that compares the model with the transistors, it simulates the sequencer, the read and write paths and the wake path as transistors, writes the delays to ``linebank_timing_CORNER.svh`` in that run's folder, and then compares the model's fast-mode read with the transistor macro's. The file's first line names the script, the run (the environment variable ``MODEL_RUN``, for example "CI run of commit abc1234", or "a signoff run" where it is unset), the corner, the supplies and the temperature. The files that a run left are listed under Model parameter files in the results. The committed files ``rtl/linebank_timing_tt.svh``, ``_ss_cold``, ``_ff_hot``, ``_sf_cold`` and ``_fs_hot`` were written by ``signoff sim`` runs of bench model on 2026-12-25, each at its corner's own supplies and temperature (tt at 1.2 V and 0.8 V, 25 C; ss_cold and sf_cold at 1.08 V and 0.72 V, -20 C; ff_hot and fs_hot at 1.32 V and 0.88 V, 85 C), as their first lines say.

Time zero is a power-on in the model. The periphery's supplies and the ready detector start low and come up after their wake delays, but the sequencer's state is unknown from time zero until rst_n is low or sleep is high, as the circuit's is. Until then ready and q are unknown, and the model prints its message for a start without a reset. A bench therefore holds rst_n low from time zero, with the clock running or stopped, or starts in sleep, and ready rises once the supplies are up, the reset is over and the core is idle. Wherever the sequencer's state is unknown while rst_n is high and sleep is not, the model prints one message, triggers ``misused`` and makes q unknown, as for a misuse.

The power-up testbench runs the model under the pins of its transistor run, from time zero, and compares ready and q at every fall of clk: before the reset each level that the model gives must be the transistors', and after it every level must be given and match.

|model|

The model is checked against the transistors only on that fast-mode read. Its low-mode read, write, window and wake delays are the block testbenches' figures and are not compared with the whole macro. It models no supply, power, leakage or retention, so a supply out of range or a lost cell in sleep is not seen. A word is stored at the end of its write, and a write whose window ends before the cell has flipped leaves the word unknown. The array starts unknown, as the cells do after power-up. Each misuse in the table above prints its message with the simulation time and triggers the event ``misused`` in the model, which a testbench can count.

Not characterised
-----------------

The following have not been simulated or are not defined:

- setup and hold times of the pins against clk, and the input capacitance of each pin
- q driving more than 10 fF
- a Liberty view, since the macro is judged by its own testbenches and modelled in SystemVerilog
- sleep current in fast mode, and the wake time in low mode
- the periphery's layout and the macro's parasitics beyond the drawn column

Results
-------

.. include:: datasheet_results.rst
