Design failures
===============

Each failure met while the first cut was built, with its cause and the fix. A figure comes from the bench or run that its note names. The notes on the cell's leakage and on back-to-back accesses name none: their figures are from runs of the first cut whose decks are not in the project.

Slow low-mode write of a 1
--------------------------

At ss, -20 C and 0.72 V a written 1 took 30 ns to flip the cell. The 1 passed by M9 stops near 0.47 V, and with M1 at 0.13 um its threshold sat at that level, so INV1 switched in subthreshold. M1 was lengthened to 0.18 um, about 70 mV lower in threshold on this kit, and M9 to 1 um, so the worst of 30 samples now flips in 20.4 ns at ss_cold with 120 mV of margin (bench ``write``).

Longer INV1 pull-down leaking
-----------------------------

M1 at 0.2 um and 0.3 um wrote faster still but raised a stored 0's leakage to 1.5 nA and 3.4 nA at ff, 85 C, 0.8 V, over the 1.6 nA a cell may draw in sleep. The length was held at 0.18 um.

Read bit line leaked down by unselected cells
---------------------------------------------

With M7 and M8 at 0.3 um, 15 unselected cells pulled a precharged RBL to half supply in 1.06 us at ff, 85 C. Narrowing to 0.15 um did not help because of the narrow-width effect. 0.2 um has the least off current of the narrow widths and holds RBL for 1.3 us.

Write-1 leakage through the long M9 in sleep
--------------------------------------------

The 1 um M9 leaks 5.5 nA with its gate at 0 and 0.8 V across it. Where WBL floats low in sleep, stored ones leak into it, and a column of eight ones averages 2 nA a cell. The cell is kept as it is because a shorter M9 breaks the low-mode write; the sleep bench shows the macro's total, with the WBL pull-ups on the collapsing vddp.

Access accepted on an idle edge
-------------------------------

The first read bench changed ce at the rising edge of a clock cycle that should start no access, so the enable flop sampled ce while it moved and an extra read started. ce now changes half a period before every edge, and only a, we and d change on the idle edges themselves.

Transient stopped in the synthesised sequencer
----------------------------------------------

With the sequencer as its synthesised netlist of kit cells, the macro's transient stopped with "timestep too small" at a few fixed instants, as done rose and clocked the window flop, and in low mode as the accept gate's high-fanout output crossed mid-supply after ce rose. Gmin, abstol, maxord, itl4, rshunt, cshunt and the choice of solver did not cure it. The cause was step control. At ngspice's default trtol of 7, Gear let the step grow to 0.5 to 1.5 ns across a logic edge in the ``signoff sim`` runs that stopped, and Newton then failed at every step. A circuit with any XSPICE device already runs at trtol=1, which is why the co-simulated benches never stopped. Every simulation now sets trtol=1 and limits the transient step to 0.5 ns, and the read, wake, sleep and power benches run the sequencer as transistors. The first cut ran those benches with a ``d_cosim`` co-simulation of the RTL instead, whose 100 ps delays made the read 0.6 to 6 ns faster than on transistors (the first cut's sign-off run against ``signoff sim`` runs of bench read with the transistor sequencer). Only the pattern bench keeps the co-simulation, because its runs would pass 30 minutes with the transistor sequencer.

Solver tolerance
----------------

reltol=1e-3 with Gear stopped once at ss, -20 C and 0.72 V while the timer's delay chain ramped, so the first cut ran at reltol=1e-4, and a pattern run took up to 40 minutes in its sign-off run. In single ``signoff sim`` runs of bench read with the transistor sequencer and the 0.5 ns step limit, reltol=1e-3 ran through, but moved the transistor read at ss, -20 C, 0.72 V from 17.35 ns to 17.61 ns (1.5 %). reltol=3e-4 moved it to 17.42 ns (0.35 %) and the fast-mode read at 1.08 V from 3.012 ns to 3.017 ns, at 0.80 to 0.84 of the CPU, and is the setting used.

Pattern run time
----------------

The figures here are from single ``signoff sim`` runs of bench pattern at the corners named. With the 0.5 ns step limit over the whole run and reltol=1e-3, a low-mode pattern run took 29 minutes of CPU at tt and at ss_cold, against 30 minutes a run, and reltol=3e-4 took over 31 minutes. Most of a low-mode run is idle: every other clock edge starts no access and the clock is held for 2 us twice. A step limit of per/40 (2.5 ns) stopped with "timestep too small" at ss_cold and sf_cold in low mode, and 1 ns at reltol=1e-3 stopped at ss_cold, because the sequencer's own edges inside an access are not breakpoints of the sources. The pattern deck now sets reltol=1e-3 and paces the step only where it matters: a sine and a cosine on isolated nodes are switched on through the reset and for one period after every access edge, and the step limit elsewhere is half a period. With a 10 ns pacer period, low-mode runs took 25 to 27 minutes (CPU) at the five corners and fast-mode runs 18 to 19 minutes at ss_cold, tt and ff_hot, all with 0 errors; a 20 ns period brought the low-mode run at ss_cold to 22 minutes, with 4.4 Newton iterations a point and 25 % of points rejected in ngspice's ``rusage``, and ran through at sf_cold as well. Of that run's CPU time, 85 % went into evaluating the devices, 2304 of them in the array, so a run cannot be made much cheaper without fewer devices or fewer points.

Pattern that wrote only ones
----------------------------

The first pattern addressed word row mod 4 in each row, and with 4:1 interleaving every such word holds 0 in a checkerboard, so all 16 writes wrote 1111. The words are now chosen so that rows 0 to 3 and 8 to 11 write ones and the others zeros, still with every row once and every mux position four times.

Sampled q at the wrong time
---------------------------

The checks first took q at a fixed index of the output vectors, assuming a uniform time grid. ngspice's interpolated output is not uniform over long idle stretches, so the samples fell at the wrong times. Each check now finds the last output point before its sampling time.

Back-to-back low-mode accesses at ss, -20 C
-------------------------------------------

At 0.72 V and ss, -20 C the sequencer needs about 11 ns after the dummy word line falls to restore a write, and its accept gate another 8 ns to settle, so accesses at 25 MHz dropped an edge. The low mode is specified up to 10 MHz, and at 100 ns a cycle the next edge is accepted.

Sequencer leakage in sleep
--------------------------

The sequencer's kit cells drew 0.46 uA from vddl in sleep at ff, 85 C, 0.8 V, more than the cells of the array (bench ``sleep``). Its flops and access logic now sit in a core on their own supply (vddc) behind a PMOS header in block ``seqgate``, which turns off with sleep. Only the output latches, the isolation gates and the ready gate stay on vddl. The core is held clear while sleep is high and until a detector sees vddc back up (cgood), and its select outputs into the always-on WWLB drivers are forced low meanwhile, so a core that powers up in a random state selects nothing.

Core supply charged by the pins in sleep
----------------------------------------

In the first run of the wake bench with the gated core (``signoff sim`` at ss_cold, 1.08 V, -20 C), vddc rose above 5 % of vdd while sleep was high and the header off, with clk running and ce, we and a held high. The pins' edges couple charge onto the unpowered core through its cells' gate overlap and junctions. With every pin gated by the core's awake signal on vddl, vddc stayed below 5 %, but the 13 gates raised vddl's share of the sleep current from 0.131 uA to 0.175 uA (``signoff sim`` of bench sleep at ff_hot). Only clk, the pin that keeps running in sleep, is gated now. The edges of the other pins still leave vddc above 5 % in the wake bench, which the core tolerates because it is held clear until cgood, and the wake bench no longer counts vddc among the nodes that must start discharged.

Read bit line coupled to the virtual ground
-------------------------------------------

In the first drawing of the column, the rbl and vg tracks ran side by side on Metal2 with 12.3 fF between them. When vg fell at the start of a read, rbl drooped from 1.08 V to 0.67 V before the word line rose (bench ``column_read`` at ss_cold, extracted), which would read a stored 1 as a 0. The vss strap now runs between them, which leaves 0.2 fF. wbl was moved away from wwlb for the same reason, from 10.8 fF to 4.3 fF.

Low-mode window three times the read
------------------------------------

With five timer stages and a mode-1 extension stage, the low-mode window at 0.72 V was 26.7 ns at tt, 54.4 ns at ss_cold and 37.8 ns at sf_cold (bench ``block_timer``), about three times the read at every corner, because the stages' four-high NMOS stacks slow more at low supply than the read path. A read at ss, -20 C then ended 79 ns into its 100 ns cycle, and at 0.68 V the next read was dropped. Mode 1 now taps the chain after four stages, which gives 18.0, 36.6 and 25.4 ns at those corners. The write bench now takes its word-line window from the timer in the same run, rather than assuming 40 ns.

Solver tolerance on the transistor sequencer
--------------------------------------------

In single ``signoff sim`` runs of bench read at ss, -20 C, 0.72 V with the transistor sequencer, reltol=1e-3 moved the access from 17.415 ns to 17.61 ns (1.1 %) at 0.79 of the CPU, and reltol=5e-4 moved it to 17.458 ns (0.25 %) at 0.96 of the CPU. Neither was adopted: the first moves a figure by more than 1 %, and the second saves little. The read bench was made cheaper instead, by starting with q preset to the inverse of the word read and with the core's supply at 0, which holds the core clear while it comes up, in place of a reset pulse and a first read. A run at ss, -20 C, 0.72 V, now with the drawn column extracted, took 262 s of CPU where the earlier bench on the schematic took 517 s.

Presets lost without an operating point
---------------------------------------

The operating point took about 100 s of a 240 s read run (575 Newton iterations under dynamic gmin stepping, tt, 1.08 V), so the read, back-to-back and wake benches now start with ``uic``. In the first such run of bench read at ss_cold, 1.08 V, 85 C, q2 and q3 lost their preset ones before the read and the access of the zeros was not measured. The kit's OSDI transistors take no initial charge from ``.ic``, so the latches' inner nodes started at 0, and the unpowered core's rd output started high, which opened the output latches as cgood rose. The benches now hold the latches' inner nodes, the core's supply, cgood and the core's outputs through switches for the first nanosecond, the wake bench also holds the always-on sleep controls and the switched nodes, and the read bench checks q's preset before the edge and every cell at the end. The same runs then gave 3.836 ns at -20 C and 3.773 ns at 85 C, against 3.839 ns from the operating point at -20 C.

The pattern bench, started with ``uic`` as well, stopped with a time step too small 5.64 us into the low-mode run at ss_cold (``signoff sim``), so it keeps its operating point. Its step count is set by breakpoints rather than by the tolerances. On the first 12 cycles of that run (ngspice alone), trtol=1 and trtol=7 both gave 1875 accepted and 578 rejected points, vntol=1e-4 with abstol=1e-9 gave 1873 and 559, and with ``uic`` trtol=1, trtol=7 and itl4=40 all gave 1947 and 603. Only the trapezoidal method (1405 points, 0.87 of the CPU, not adopted since the bench's Gear setting was chosen for its edges) and the pacer's removal (1198 points) moved it.

First access after a low-mode wake that never ended
---------------------------------------------------

The ``ended`` flop, which marks the end of an access's window, took its D input from a kit tie-high cell on the core's switched supply. In the design review's run after a low-mode wake at ss, -20 C, 0.72 V (design review, section "Review of the signed-off macro"), that cell's output sat near 0.45 V for about 70 ns, so a read clocked at the first edge after ready raised done without setting ``ended``; the access never ended and the sequencer ignored every later edge. ready also rose before the core's accept path had settled, and that read loaded row 0 in place of row 15. ``ended`` now loads ``busy``, which is high whenever its clear lets go, so the core takes no constant at all; ready waits for an ``alive`` latch in the core that sets only once the core is out of reset and idle; and every core output into a powered block is held low until then. The wake bench, which had clocked the first read at a fixed 10 or 30 ns after sleep and never checked that an access ended, now clocks it at the first edge after ready and checks that each access ends.

Wake bench clock taken from ready
---------------------------------

Several ways of starting the wake benches' clock at ready failed before the present one. Lossless transmission lines (``T`` elements) as delays of a step at ready stopped the macro's transient with "timestep too small" at the clock node. Steps made by behavioural sources at fixed offsets from a node that held the crossing time gave no clock edge at all: a brace expression inside a behavioural source's expression is put into the expression as text, not as its value, so ``- {0.12 + 1*per/2*1e9}`` subtracted 0.12 and added half a period, and every step rose at once. With the offsets in parentheses, every behavioural source that held or counted the crossing time cost three to five times the Newton iterations of the same run with fixed sources: a node following the time through a behavioural current source, a flag that held itself through a behavioural source, a node counting from that flag, and a timer model of behavioural current sources (ngspice's ``rusage`` on the core-wake bench at ss_cold, 0.72 V: 7420 and 16666 iterations against 1830 to 3282 for the same stretch with fixed sources, and 9 minutes of CPU for a run that now takes 38 s). A source that parked the steps at 1e6 ns until the crossing made some runs stop at their first point with a singular matrix, and one at 1e3 ns ran at the slow rate. Stopping the run at the first point where ready had crossed half supply (ngspice's ``stop when``), altering the steps' sources and resuming stopped with "timestep too small" at the clock; stopping there, setting the steps' time with ``alterparam`` and running again from the start worked, but simulated the stretch up to ready twice. The benches now take that point as an event of ngspice's digital simulator (an ``adc_bridge`` on ready, armed at twake, into a latch), delay it by one digital buffer for each step and drive the pins through voltage-controlled sources from ``dac_bridge`` outputs, so each run simulates its stretch once and only linear elements stand between the events and the pins.

First edge after ready ignored
------------------------------

With ready waiting for the core's ``alive`` latch and the wake bench clocking its first read at the first edge after ready, that read was ignored at ss, -20 C in both modes (``signoff sim`` of bench wake at 1.08 V and at 0.72 V): q kept its preset ones, 2 wrong bits, while the write and read that followed were right. pgood rises last, 2.8 ns after sleep falls in fast mode and 15.0 ns after it in low mode, and the core's accept term held pgood, so pgood's rise reached ``alive`` and ready through a latch and two gates, faster than it reached the select registers' inputs through accept and their enable muxes, and the edge 0.18 ns after ready found those inputs unsettled. The core-wake bench, whose pgood rises 1 ns after sleep, wakes with the reset release last, which ``alive`` takes as its data, and its read was right (``signoff sim`` at ss_cold, 0.72 V). pgood is now left out of accept: ce must be low until ready by the datasheet's rule, and ready still waits for pgood.

First edge after ready ignored with mismatch
--------------------------------------------

In the CI run of commit ca8b78c the core-wake bench's read at the first edge after ready never started in 5 of its 60 mismatch samples (ss_cold samples 6, 17 and 18, sf_cold samples 6 and 17, 0.72 V), although every nominal wake bench passed. In that bench pgood rises 1 ns after sleep and the core wakes last, and ``alive`` took the core's reset as its data: it could rise, and ready with it, before the same release had passed the gates that make the select registers' clears, so the edge 0.17 to 0.27 ns after ready could fall inside those registers' recovery time. ``alive`` now takes the select registers' own clears as its data, which equal the reset whenever its gate is open, and ready rose about 1 ns later in those samples; all 60 samples then read right and ended (``signoff sim`` of bench corewake at ss_cold and sf_cold, 30 samples each, after that commit, and the CI run of commit 836aea3).

Pattern stopped at sf_cold with the floorplan's wire
----------------------------------------------------

With the floorplan's wire on every periphery net, the low-mode pattern run at sf_cold stopped with "timestep too small" 4.43 us in, inside the window of the eleventh write, with no node named (CI run of commit efa1577); the other nine pattern runs passed. The same deck with itl4=40 stopped at the same point, so the Newton iteration limit was not the cause. With the pacer's period at 10 ns in place of 20 ns the run went through with 0 errors in 24 minutes of CPU, and a run at reltol=5e-4, not yet at its end after about as long, was stopped. The pattern and sleep benches now pace at 10 ns, which costs each low-mode pattern run a few minutes more. In the CI run of commit 29b8edb all ten pattern runs ended with 0 errors.

Sign-off CPU over its budget
----------------------------

The sign-off runs of commit 836aea3 took 581 CPU minutes against the 420 allowed. Four cuts were measured with ``signoff sim`` at ss_cold against that CI run, each at one core a run, with CPU read from the process.

- trtol=7 in place of 1 for every bench: a read run took 75 to 82 s against 133 to 143 s, but the fast-mode read at 1.08 V, -20 C stopped with "timestep too small" and read_low at 0.72 V, -20 C moved from 21.357 ns to 22.066 ns (3.3 %). Not adopted.
- reltol=2e-3 in the pattern, with the pacer off through the reset: the low-mode run stopped with "timestep too small" 7.04 us in. Not adopted.
- The pattern's pacer off through the reset, and a 40 ns pacer period in place of 20 ns: the low-mode run took 1055 s against 1154 s and the fast-mode run 998 s against 1023 s, with 0 errors, and ending each window at three quarters of a period changed neither. The 40 ns period then stopped with "timestep too small" in the low-mode run at sf_cold. Not adopted, and the pacer's change at the reset alone (1130 s and 1009 s) was left out with it, since it saves 2 % and was not run at the other corners.
- The wake and core-wake benches take ready's crossing as a digital event and run once, in place of stopping at the crossing and running again from the start: wake runs took 309 to 344 s against 354 to 418 s at ss_cold and 321 to 381 s against 364 to 441 s at tt, and a core-wake sample at ss_cold 24.8 s against 31.9 s on average over the 30 samples, with 0 errors. The wake figures moved by at most 0.11 % (at ss_cold 6.4635 ns to 6.4708 ns at 1.08 V, -20 C, and 36.138 ns to 36.162 ns at 0.72 V, -20 C; at tt 5.1119 ns to 5.1066 ns and 20.667 ns to 20.669 ns). Adopted.

The benches that run the sequencer as transistors spend their time points on the accesses themselves. A low-mode read at ss, -20 C, 0.72 V took 1067 accepted and 335 rejected time points with 5312 Newton iterations in 140 s, and only about 180 of its accepted points sit at the 0.5 ns step limit in quiet stretches. A fast-mode back-to-back run at ss_cold took 5426 accepted and 2490 rejected points, about 600 an access, with 30447 iterations in 796 s, and a fast-mode wake run 2355 and 994 in 351 s, about 400 an access. Each point costs about 0.1 s, nearly all of it in the devices of the array and the periphery. The extracted column's capacitors add about a tenth (its read deck run for 80 ns took 11.9 s of CPU extracted against 10.9 s as schematic). The remaining cost is set by the number of accesses, corners and samples that the rows ask for, so the budget stays open in ``signoff/pending``.

Read bit line pulled down by the virtual ground
-----------------------------------------------

The first compact cell, 2.9 um by 2.95 um, placed the VG track beside RBL with no track between them, which gave 14 fF of coupling between the two lines in the extracted column. VG falls by a full supply just before the read word line rises, while RBL floats at its precharge level, and it pulled RBL from 1.2 V to 0.65 V in the column bench at tt, under the sense trip of 0.62 V, so the column's read time of 0.056 ns measured a bit line that was already low. The first drawn column had kept a vss strap between the two tracks for this reason. In commit 087c32a the vss track runs between VG and RBL again, which widens the compact cell to 3.31 um (9.67 um²) and cuts the coupling to 0.46 fF. RBL then holds 1.198 V until the word line rises, and the column bench reads in 0.454 ns at tt and 0.747 ns at ss_cold (``signoff run`` of ``signoff/column.toml``).

Write-path restore out of the model bench's time
------------------------------------------------

With the compact column, wwlb carries 143 fF in place of 73 fF, and at ss_cold in fast mode it came back to 90 % of its supply 1.0 ns after the second write's select fell, later than the model's write-path bench ran (0.94 ns past that edge), so the bench stopped with no restore time (``signoff sim`` of bench model_blocks at every corner). The same run showed that the bench's bit-line restore was taken from the first rise of wbl in the run, which came in the first write, since wwlb falling beside wbl now pulls it under 90 % for a moment. In commit 087c32a the bench runs a whole period past the second write and takes both restores from the last rise of wbl and of wwlb. With the compact column's loads and these measures, the model's restore times at ss_cold are 2.72 ns in fast mode and 14.27 ns in low mode, against 2.68 ns and 14.78 ns before.

Write bit lines above the wake bench's start level at ss_cold
-------------------------------------------------------------

In the CI run of commit 087c32a, with the compact column, the low-mode wake run at ss_cold, -20 C, 0.72 V printed no cell or read figures, because all 16 write bit lines stood above 5 % of the supply when sleep fell, the level under which the bench takes the periphery as discharged. Every other wake run and every other row was met. The compact column's write bit line carries 20.9 fF in place of 12.1 fF, and in sleep nothing but leakage sets its level; the same deck run to the fall of sleep with the level printed (ngspice alone, after that CI run) put wbl0 at 45.7 mV after 137 ns of sleep and still at 45.7 mV when sleep fell at 300 ns, and wbl5 at 46.5 mV, against the bench's 36 mV, while rbl and vddp stood near 0. The write bit lines therefore settle above the bench's level rather than fall too slowly, which points at cells holding a one that leak into a floating write bit line through M9. Not yet mended. Either the bench takes the write bit lines as settled where they stop moving, with the level printed, or the design pulls them to ground in sleep, which the plan for deep sleep weighs against the leakage through M9.

Timed model that came up where the circuit hangs
------------------------------------------------

The sequencer's core has no clear at power-up. cgood compares vddc with vddl, and with sleep low the core's header is on, so vddc follows vddl up and cgood rises with them. A select flop that powers up set while ``ended`` is low keeps ``busy`` high, so ``idle`` is low and the ``alive`` latch stays closed. With ``alive`` low the isolation holds wlreq off, so no word line rises, done never comes, ``ended`` never sets and the select never clears, and ready waits for ``alive`` until rst_n falls or sleep rises. The timed model started cgood at 0 at time zero and raised it after the core's wake delay, which cleared the model's core, so the model showed a working macro where the transistors hung. Every macro bench had started with rst_n low or in sleep, where cgood holds the core clear, and a supply ramp simulated from 0 V brings every flop up alike. In the power-up bench at tt, which starts the core with the read select of word 0 set and ``ended`` and ``alive`` low (``signoff sim`` of bench poweron on commit d77c66e), the transistors held ready at 0.013 mV until rst_n fell, while the model raised ready 1.3 ns after time zero, 4 wrong levels at the falls of clk before the reset. After the reset ready rose in 1.04 ns, and the write and read that followed were right on both.

A clear at power-up in the circuit would need a detector of vddl's own rise that works at every ramp rate and draws almost nothing in sleep, where vddl's share is 0.185 uA of the macro's 0.812 uA (CI run of commit 29b8edb), so the circuit is kept and rst_n must be low, or sleep high, while the supplies come up. The model's cgood now falls only with sleep, so the sequencer's state stays unknown from time zero until rst_n is low or sleep is high, with ready and q unknown and one message. The same bench then gave no wrong level and one message (``signoff sim`` of bench poweron at tt with the changed model).
