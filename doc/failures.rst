Design failures
===============

Each failure met while the first cut was built, with its cause and the fix.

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

With the sequencer as its synthesised netlist of kit cells, the macro's transient stopped with "timestep too small" at a few fixed instants: as done rose and clocked the window flop, and in low mode as the accept gate's high-fanout output (eight mux selects) crossed mid-supply after ce rose. Gear integration with reltol=1e-4 ran through in fast mode at tt, but not at 0.8 V, and neither the default nor the KLU solver, gmin, abstol, maxord, itl4, rshunt or cshunt cured it. The macro benches that switch the sequencer (pattern, read, wake, power) therefore run it as a ``d_cosim`` co-simulation of the same RTL, behind bridges with a 1 kohm output resistance, and the access and wake figures leave out the sequencer's own gate delays. The sleep bench keeps the transistor netlist, whose leakage it measures. With the RTL sequencer, reltol=1e-3 still stopped once at ss, -20 C and 0.72 V while the timer's delay chain ramped, and reltol=1e-4 ran through, so every simulation uses Gear with reltol=1e-4. KLU is kept because it takes the operating point in seconds where the default solver spent minutes in gmin stepping.

Pattern that wrote only ones
----------------------------

The first pattern addressed word row mod 4 in each row, and with 4:1 interleaving every such word holds 0 in a checkerboard, so all 16 writes wrote 1111. The words are now chosen so that rows 0 to 3 and 8 to 11 write ones and the others zeros, still with every row once and every mux position four times.

Sampled q at the wrong time
---------------------------

The checks first took q at a fixed index of the output vectors, assuming a uniform time grid. ngspice's interpolated output is not uniform over long idle stretches, so the samples fell at the wrong times. Each check now finds the last output point before its sampling time.

Back-to-back low-mode accesses at ss, -20 C
-------------------------------------------

At 0.72 V and ss, -20 C the sequencer needs about 11 ns after the dummy word line falls to restore a write, and its accept gate another 8 ns to settle, so accesses at 25 MHz dropped an edge. The low mode is specified up to 10 MHz, and at 100 ns a cycle the next edge is accepted.
