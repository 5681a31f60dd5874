# fast mode, 50 MHz
set period 20.0

# clocks
create_clock -name clk -period $period [get_ports clk]

# done rises once an access, as the timer ends the window, and falls about 1 ns later with the
# dummy word line
create_clock -name done -period $period -waveform {0 1} [get_ports done]

# the output latches close as ended rises at done, so their gate runs on done inverted; the clock
# sits on the gate's driver, as the tree builder fails on one at a register's output
create_generated_clock -name window -source [get_ports done] -divide_by 1 -invert \
    [get_pins -of_objects [get_nets latch_gate] -filter "direction == output"]

# alive holds 1 through every access, as its gate opens only while the core is idle, so done
# reaches the output latches' gate through ended alone and not through alive
set_sense -type clock -stop_propagation [get_pins -hierarchical {core/alive*/Q}]

# margins and derates
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# drivers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk ce we a[*] d[*] sleep rst_n}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {done dout[*] pgood cgood}]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports dwl]

# gate loads from the blocks' schematics, with the wire to the decoder or across the bit slices
set_load 0.010 [get_ports {ra[*] wr wlreq dr[*]}]
set_load 0.030 [get_ports {rsel[*] wsel[*]}]
set_load 0.020 [get_ports {wden rd}]
set_load 0.010 [get_ports {q[*] ready}]

source /opt/signoff/sdc.tcl
set at_clk [at_mean_arrival clk]
set at_done [at_mean_arrival done]

# pins
set_input_delay {*}$at_clk -max 2.0 [get_ports {ce we a[*] d[*] rst_n}]
set_input_delay {*}$at_clk -min 0.1 [get_ports {ce we a[*] d[*] rst_n}]
set_output_delay {*}$at_clk -max 2.0 [get_ports ready]
set_output_delay {*}$at_clk -min 0.0 [get_ports ready]

# access start: decoder, timer, column switches, muxes and write drivers; the decoder, word line,
# bit line, sense and latch take 3.7 ns of the 6 ns access, which leaves the sequencer 2.3 ns
set start [get_ports {ra[*] wr rsel[*] wsel[*] dr[*] wden rd}]
set_output_delay {*}$at_clk -max [expr {$period - 2.3}] $start
set_output_delay {*}$at_clk -min 0.0 $start
set_output_delay {*}$at_clk -max [expr {$period - 2.3}] -rise [get_ports wlreq]
set_output_delay {*}$at_clk -min 0.0 -rise [get_ports wlreq]

# window end; the word line stays up until wlreq falls, which is given 1 ns
set_output_delay {*}$at_done -max [expr {$period - 1.0}] -fall -add_delay [get_ports wlreq]
set_output_delay {*}$at_done -min 0.0 -fall -add_delay [get_ports wlreq]

# the dummy word line rises with the addressed one, 2.2 ns after the clock by the read budget
set_input_delay {*}$at_clk -max 2.5 [get_ports dwl]
set_input_delay {*}$at_clk -min 0.5 [get_ports dwl]

# the window is 1.5 times a read, so the sense outputs settle a third of it (0.95 ns at ff_hot)
# before done; they next move when rd falls, once wlreq's fall has gone round the timer and the
# read clear: 1.40 ns after done at ff_hot, 1.32 V, 85 C (rd falling at 1.28 ns; signoff sim of
# bench read there, 2026-12-25, transistor sequencer), of which 1.1 ns is taken
set_input_delay {*}$at_done -max -0.9 [get_ports {dout[*]}]
set_input_delay {*}$at_done -min 1.1 [get_ports {dout[*]}]

# the outside samples q at the next clock edge, at least 8 ns after done
set_output_delay {*}$at_done -max [expr {$period - 8.0}] [get_ports {q[*]}]
set_output_delay {*}$at_done -min 0.0 [get_ports {q[*]}]

# a read's sense outputs settle within its own window, so they meet the latch's close at that done
set_multicycle_path 0 -setup -from [get_ports {dout[*]}] -to [get_clocks window]
set_multicycle_path -1 -hold -from [get_ports {dout[*]}] -to [get_clocks window]

# sleep, pgood and cgood change only on sleep and wake, with no phase to clk, so they are
# bounded by a period and have no hold
set asynchronous [get_ports {sleep pgood cgood}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay $period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# done has no fixed phase to clk: it follows wlreq by 3.2 ns at ff_hot in the timer's bench, so
# at least 3 ns after the edge that starts the access, and an access ends by 11.3 ns of the cycle
# at ss_cold, which leaves at least 8 ns before the next edge
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks {done window}]
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks {done window}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {done window}]
set_false_path -hold -from [get_clocks {done window}] -to [get_clocks clk]

# rst_n is released while idle, a whole access before any done
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks {done window}]

# the selects load a word only while idle, so no clock edge lowers wlreq
set_false_path -from [get_clocks clk] -fall_to [get_ports wlreq]

# ended loads busy, which is high whenever done can clock it, so done never raises wlreq
set_false_path -from [get_clocks done] -rise_to [get_ports wlreq]
