Design review
=============

The findings come from two readings of the plan with hand calculation before design work, and from simulations of the first landed design. Each finding is listed with the case that fails, its severity, the fix taken and the run or test that covers it. Rows and benches are named as in ``signoff/linebank.toml``; where a run is not in place yet the entry says so and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A 1 written through the NMOS write device M9 stops a threshold below the word-line level, near INV1's trip at sf and -20 C, and is pulled back to 0 when the footer returns.
     - serious
     - M9 is long for a lower threshold, INV1 is skewed toward a low trip, and the word line falls before WWLB rises so that INV2's pull-up completes a marginal 1.
     - Rows ``write_1_margin`` and ``write_sequence`` (bench ``write``, 30 mismatch samples, every corner, both modes); rows ``pattern`` and ``pattern_typical``.
   * - R2
     - An access window bounded only by the clock lets 15 leaking read stacks pull a read-1 bit line down, and lets a column's half-selected zeros float for microseconds, when the clock is slow or stopped high.
     - serious
     - The window is self-timed by the timer's dummy word line and mode-selected delay chain; the clock only starts accesses.
     - Bench ``pattern`` holds clk high for 2 us after one write and after one read, at every corner and in both modes.
   * - R3
     - With the word line high for most of a 20 MHz cycle, each half-selected zero in the written row conducts through M9, M2 and M6, about 120 uW in all.
     - serious
     - Self-timed window of a few nanoseconds.
     - Row ``active_power`` (bench ``power``), which prints read and write energy apart.
   * - R4
     - A second clock edge inside a low-mode access reloaded the address and moved the decoder while the bit lines were driven.
     - serious
     - One clock edge an access in both modes; the pin registers load only at an accepted edge.
     - RTL testbench ``tests/rtl`` changes a, we and d on every edge; bench ``pattern`` changes a and d on edges that start no access.
   * - R5
     - Without a reset the sequencer's state and q are unknown after power-up.
     - serious
     - rst_n on vddl clears the sequencer, the pin registers and q.
     - RTL reset test in ``tests/rtl``; every transistor bench starts in reset.
   * - R6
     - The output latch opens while RBL is still precharged, so q shows 1 for a few nanoseconds when 0 follows 0.
     - medium
     - q is defined as valid from the access time until the next read's clock edge.
     - Bench ``pattern`` samples q at the end of its valid interval; the RTL testbench checks q only there.
   * - R7
     - Clamps holding WWLB at vdd in sleep drove current backwards into the switched word-line supply.
     - serious
     - WWLB drivers sit on the always-on vwl; the switched vwlp feeds only RWL and WWL drivers, whose outputs are clamped.
     - Row ``sleep_current`` (bench ``sleep``); bench ``wake`` checks all 256 cells after sleep.
   * - R8
     - At 0.72 V a fixed wake delay let an access start before the bit lines were restored, and a ce in sleep lowered WWLB.
     - serious
     - A ready output from the powergate; the sequencer ignores ce in sleep, in reset and until ready.
     - Row ``wake`` at 1.08 V; rows ``wake_low_retention`` and ``wake_low_first_read`` at 0.72 V in low mode, with ce high and a write pending through sleep.
   * - R9
     - The CPU time of the benches was estimated, never measured, at 280 to 560 CPU minutes.
     - serious
     - Every bench's CPU time is measured and reported.
     - The CPU table in ``README.md``, from the sign-off run named there.
   * - R10
     - Minimum devices' threshold mismatch takes up to 50 mV of hold SNM over 30 samples, and longer cell devices leak more on this kit.
     - medium
     - Inverters sized for a nominal SNM of 120 mV plus 3.5 mismatch sigmas; lengths chosen from simulated threshold and leakage.
     - Row ``hold_snm`` (bench ``snm``, 30 samples at 5 corners and both temperature ends).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The row address and the word-line request leave the sequencer at the same clock edge, so while the row bits settle unevenly (row 7 to row 8) the decoder can pulse another row's word line.
     - serious
     - The timer delays the rising edge of the word-line enable by a matched delay longer than the address and decoder skew; the falling edge is prompt.
     - Block bench ``benches/blocks/decoder.sp`` launches the address and the request together and finds the address settled at least 0.10 ns before the enable (ff_hot), with under 1.5 mV on any wrong row. Bench ``pattern`` writes row 8 after row 7 and checks every cell at every corner, with the sequencer as RTL. The check on a routed sequencer is pending (``routed_address_skew``).
   * - S2
     - Write-1 and half-select margins were judged on nominal devices only.
     - serious
     - The write bench runs with the fixed mismatch seeds at every corner in both modes, and both margins are gating rows.
     - Rows ``write_1_margin`` and ``half_select_margin`` (bench ``write``, 30 samples).
   * - S3
     - The node between the read mux and the sense inverter is never precharged, so after sleep a read of a 1 charge-shares RBL down toward the sense trip.
     - serious
     - A PMOS precharges each sense input whenever no read is in progress, and is released with the RBL precharge.
     - Row ``wake_low_first_read``: the first low-mode read after sleep, at 0.72 V, reads a word whose bit lines stay high.
   * - S4
     - A wake bench that sleeps for 100 ns starts with the switched supplies and bit lines still near their rails.
     - serious
     - The wake bench starts in sleep with vddp, vwlp and every RBL, WBL and VG at 0, and gives no figure unless they are still within 5% of 0 when sleep falls. In a settled sleep at ff, 85 C, 0.8 V the bench ``sleep`` finds vddp at 31 mV and vwlp at 7 mV, so this is the settled state.
     - Rows ``wake``, ``wake_low_retention`` and ``wake_low_first_read``.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Sleep current at ff, 85 C, 0.8 V is 1.09 uA against 1 uA, of which the sequencer on vddl draws 0.46 uA, and the bench holds rst_n low through sleep.
     - serious
     - The sequencer's flops and access logic sit in a core behind their own header (block ``seqgate``), switched off in sleep and held clear until their supply is back. Only the output latches, the isolation and ready gates stay on vddl. The sleep bench enters sleep from an idle macro after a read, with rst_n high and clk and ce idle.
     - Row ``sleep_current`` (bench ``sleep``), which prints each supply's share; block bench ``block_seqgate`` for the header's wake time, droop and detector.
   * - L2
     - The read and wake figures came from the sequencer as an RTL co-simulation with 100 ps delays, 0.6 to 6 ns faster than on transistors (the first landing's sign-off run against ``signoff sim`` runs of bench ``read`` with the transistor sequencer).
     - serious
     - trtol=1 in every simulation lets the synthesised sequencer run as transistors (see the failure notes).
     - Rows ``read_fast``, ``read_low``, ``wake``, ``wake_low_retention``, ``wake_low_first_read``, ``sleep_current``, ``back_to_back_low`` and ``back_to_back_fast`` run the sequencer as transistors. Benches ``pattern`` and ``power`` use the co-simulation.
   * - L3
     - In low mode at ss, -20 C, 0.72 V a read with the transistor sequencer ends 79 ns after its clock edge (rd released; the word line window lasts 58 ns), leaving 21 ns of a 100 ns cycle before mismatch and sf (``signoff sim`` of bench ``read`` there, with the sequencer's nets saved).
     - serious
     - Mode 1 taps the timer's chain after four stages in place of six, which shortens the low-mode window at 0.72 V from 54.4 to 36.6 ns at ss_cold and from 37.8 to 25.4 ns at sf_cold (``signoff sim`` of bench ``block_timer``). The write bench takes its window from the timer in the same run.
     - Rows ``back_to_back_low`` and ``back_to_back_fast`` (bench ``backtoback``): eight accesses at every edge, reads after writes to the same word and row, at 10 MHz in low mode, 0.72 V, at ss_cold and sf_cold and at 50 MHz in fast mode, 1.08 V, at ss_cold, every cell checked, and the latest end of an access printed as ``busy_ns``. The write rows with the timer's window.
   * - L4
     - The wake figure is taken on a first read of ones, which q shows as soon as the latch opens on precharged bit lines.
     - serious
     - The wake bench presets q to ones and reads, as the first access after wake, a word of the farthest row whose bits 0 and 1 are zeros that must discharge their bit lines and move q, and whose bits 2 and 3 are ones that must find them precharged.
     - Rows ``wake``, ``wake_low_first_read`` and ``wake_low_retention`` (bench ``wake``).
   * - L5
     - The read path is judged on nominal devices only, and the sense trip falls to 33.5 % of vddp at ss, -20 C, 0.72 V (``signoff sim`` of bench ``block_sense`` there).
     - medium
     - None needed in the sense. With 30 seeds the sense input clears its own trip by 298 mV or more at ss_cold, sf_cold, ff_hot and fs_hot in both modes on the schematic column (``signoff sim`` of bench ``read_margin``), and the trip found by a dc sweep sits at 50 to 63 % of the supply. The 33.5 % comes from ``block_sense``, whose trip copy is swept from vddp to 0 in about 80 ns, too fast for the first stage at ss, -20 C, 0.72 V, so it reads the trip late and low.
     - Rows ``read_margin_1``, ``read_margin_0`` and ``read_margin_errors`` (bench ``read_margin``: one column of each value with its mux, sense, latch path and the timer, 30 seeds at ss_cold and ff_hot in both modes).
   * - L6
     - A pattern run took up to 40 minutes and CI 67 minutes in the first landing's ``.ci/run``, before the transistor sequencer was added.
     - serious
     - reltol=3e-4 with a 0.5 ns step limit, and in the pattern reltol=1e-3 with the step paced only through the accesses. reltol=1e-3 on the read moved its figure by 1.1 % and was not adopted. The read bench presets q and starts the core from 0 in place of a reset and a first read, which halves its runs. The read, back-to-back and wake benches skip the operating point (``uic``), with the latches, the core's outputs and the sleep controls held by switches for the first nanosecond (see the failure notes).
     - The CPU table in ``README.md``, from the sign-off run named there.
   * - L7
     - On a clean clone ``make test`` stopped with "No module named pytest" where the machine's Python has none.
     - medium
     - ``make test`` installs pytest into a virtual environment under ``build/``.
     - ``.ci/run`` calls ``make test`` with an empty HOME on a clean clone.
   * - L8
     - At ss, -20 C, 0.68 V (the stretch row) the read bench's first read ends 116 ns after its clock edge (``signoff sim`` of bench ``read`` there, with the sequencer's nets saved): the word line window lasts 88 ns and done rises after 93 ns, although q settles within 18 ns at 0.72 V. The sequencer is still busy at the next edge, 100 ns later, drops the second read, and q keeps its old data.
     - serious
     - The shorter low-mode window of L3, and a read bench with a single read.
     - Stretch row ``read_low_068`` (bench ``read``).

Review of the signed-off macro
------------------------------

The failing cases are the review's own runs, as it reports them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - After a low-mode wake at ss, -20 C, 0.72 V, a read clocked 4.9 ns after ready never ended: the ``ended`` flop's D input came from a tie-high cell on the core's switched supply, which sat near 0.45 V for about 70 ns, so the flop did not set at done, and the sequencer ignored every later edge with a word line high.
     - serious
     - The core takes no constant. ``ended`` loads ``busy`` (rd or wden), which is high whenever its clear lets go, and the synthesised core holds no tie cell (``tests/test_seq.py``).
     - Rows ``wake_accesses_fast`` and ``wake_accesses_low`` (bench ``wake``), at every corner in both modes on the transistor sequencer: a read at the first edge after ready, a write to row 6 at the next and its read, each access ending before the next edge, every cell checked. Row ``core_wake_mismatch`` (bench ``corewake``): the synthesised sequencer with its header, mismatch in every device, pgood and the timer as sources, a read of row 15 at the first edge after ready that must load its address and end within a period, 30 samples at ss_cold and sf_cold in low mode.
   * - M2
     - ready rose before the core could load an address: the same early read loaded row 0 instead of row 15, 2 wrong bits.
     - serious
     - ready also waits for ``alive``, a latch in the core that is open while the core is held clear or idle, with the select registers' clears as its data, so it rises once the core is out of reset and the release has reached those registers. pgood, which rises last on wake, is no longer part of the core's accept term, so an edge right after ready does not race it to the registers' inputs; ce must be low until ready by the datasheet's rule, and an edge with ce high after the core is awake but before ready starts an access, which the timed model reports as a misuse.
     - As M1; the first access is a read of row 15 at the first edge after ready, and the write to row 6 shows an address that did not load.
   * - M3
     - Only wsel was held low while the core woke; wlreq, rd, wden, wr, ra, rsel and dr were not, and a core that powered up with wr high would pulse a write word line.
     - medium
     - Every core output into a powered block is gated on vddl with ``open``: the core's supply good, sleep low and ``alive``.
     - Rows ``wake_powerup_wordline`` and ``wake_powerup_cells`` (bench ``powerup``): the core's flops wr, wsel0, ra0 and ra2 tilted by 5 fF to power up set, so the core wakes in a write to row 5; the highest word line from the fall of sleep to ready and the cells, every corner, both modes.
   * - M4
     - Apart from the timer's dummy word line and the power gate's dummy bit line, no net of the periphery carries wire capacitance, so every timing and power figure on the schematic is optimistic.
     - serious
     - A floorplan of the macro drawn to scale (``scripts/floorplan.py``, ``doc/floorplan_wires.rst``) gives every net that crosses the array or joins blocks a route from its pins, and its capacitance at the column's extracted 0.201 fF/um on metal2 and 0.278 fF/um on metal3; ``cells/wires.spice`` lumps it on each net of the top level, the decoder's predecoded and enable lines carry theirs in the decoder, the timer's copy of the predecoded line and its dummy word line take the longest predecoded line (13.4 fF) and the extracted wwl of 16 columns (31.2 fF, against 12 fF before), and the power gate's dummy bit line the extracted wbl (12.1 fF, against 8 fF). The block benches and the model's block benches take the same loads, and ``tests/test_floorplan.py`` checks that every copy matches the floorplan.
     - Every row of ``signoff/linebank.toml`` at every corner in the CI run of commit 29b8edb, which met all 35, with the pattern and sleep benches paced at 10 ns after the low-mode pattern run at sf_cold stopped early in the CI run of commit efa1577 (failure notes); the moves over 5 % are listed in ``README.md``.
   * - M5
     - The wake benches clocked the first read at a fixed time after sleep and never checked that an access ended.
     - serious
     - The wake bench takes the first time point at which ready is above half supply after sleep falls as a digital event, starts the clock's 100 ps rise 0.12 ns later and the next edges a period apart from it (``ready_sources`` and ``ready_steps`` in ``scripts/stimulus.py``); every access must end (rd or wden low) before the next edge, ready must stay high, and every cell is checked at the end.
     - Rows ``wake``, ``wake_low_retention``, ``wake_low_first_read``, ``wake_accesses_fast`` and ``wake_accesses_low`` (bench ``wake``).
   * - M6
     - CI took 81.7 minutes and 609 CPU minutes on 8 cores, over what a machine with fewer cores can run in CI's time.
     - serious
     - The wake and core-wake benches run once, taking ready's crossing as a digital event (15 % and 22 % less CPU at ss_cold). Three more cuts were measured and not adopted, since each stopped with "timestep too small" at some corner or moved a figure by more than 1 % (failure notes, "Sign-off CPU over its budget"). The budget is not met, and stays in ``signoff/pending``.
     - The CPU table in ``README.md``, from the final CI run.
   * - M7
     - The timed model was module ``linebank_model`` with 28 timing parameters and no defaults.
     - medium
     - Module ``linebank`` with the macro's pins; each parameter defaults to the typical corner's file, and ``-DLINEBANK_CORNER=NAME`` picks any committed corner's file. The committed files are generated by ``scripts/model_bench.py`` and name their run.
     - ``tests/test_model.py`` (elaboration alone, each corner by name, an unknown corner refused, generated headers); row ``logic_bench`` (bench ``logic``).
   * - M8
     - With rst_n held low from time zero by a declaration initializer, ``ended`` was never cleared in simulation, and every access was ignored with no message.
     - serious
     - The core's clears are combinational processes (``always_comb``), which run once at time zero, so a reset held from the start reaches every flop. The model prints a message and drives q unknown whenever the sequencer's state is unknown with rst_n high.
     - ``tests/rtl/linebank_reset_zero_tb.sv`` in bench ``logic`` (row ``logic_bench``): six benches that set every pin at its declaration, reset held from time zero with the clock running, stopped low and stopped high, a start without a reset (state unknown until a later reset), a reset between accesses and an unknown we, each writing 1010 to address 37 and reading it back.

Findings after sign-off
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - At power-up with rst_n high, a core starting with a select set and ``ended`` low holds ready low, while the model came up.
     - serious
     - rst_n low or sleep high at power-up; model state unknown until then.
     - Row ``poweron_model``.
