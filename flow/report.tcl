proc figure {name value} {
  global out
  puts $out [format "%s = %.4f" $name $value]
}

proc nanoseconds {seconds} {
  return [expr {$seconds * 1e9}]
}

proc capture {script} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $script} message]
  set text [sta::redirect_string_end]
  if {$failed} {
    error $message
  }
  return $text
}

set corner $::env(LINEBANK_CORNER)
set out [open $::env(LINEBANK_FIGURES) w]

# one corner a session, as in sign-off, since the window clock's latency mixes corners otherwise
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb

# routed parasitics, 11 % off the flow's nominal rules at each extreme as in sign-off
set scale [dict get {slow 1.11 fast 0.89} $corner]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
set spef $::env(RESULTS_DIR)/6_final_$corner.spef
write_spef $spef
read_spef $spef

# the SDC's loads are timed only once the parasitics are read again
set ::clock_tree_built 1
source $::env(LINEBANK_SDC)
set_propagated_clock [all_clocks]
read_spef $spef

# constraints
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -no_input_delay -loops \
  -generated_clocks

# setup, recovery and gating
set ends {}
foreach end [find_timing_paths -path_delay max -group_path_count 10000 -endpoint_path_count 1] {
  lappend ends [list [[$end vertex] pin] [nanoseconds [$end slack]] [$end is_latch_check]]
}

# a report frees the path ends, so they are read out first; a latch that passes its data on shows
# zero slack, and is held to its closing edge instead
set setup {}
foreach end $ends {
  lassign $end pin slack latch
  if {$latch} {
    set report [capture {report_checks -path_delay max -to $pin -format full}]
    if {[regexp {time borrowed from endpoint} $report]} {
      if {![regexp {max time borrow\s+(-?[0-9.]+)} $report -> most]
          || ![regexp {actual time borrow\s+(-?[0-9.]+)} $report -> borrowed]} {
        error "no time borrowing figures for [get_full_name $pin]"
      }
      set slack [expr {$most - $borrowed}]
    }
  }
  lappend setup $slack
}
figure setup_slack_ns [tcl::mathfunc::min {*}$setup]

# hold and removal
figure hold_slack_ns [nanoseconds [sta::worst_slack_cmd min]]

# electrical
set text [capture {report_check_types -max_slew -max_capacitance -max_fanout -violators}]
puts $text
puts $out "electrical = [regexp -all {\(VIOLATED\)} $text]"

# address against word-line request
set latest {}
foreach port [get_ports {ra[*]}] {
  foreach end [find_timing_paths -path_delay max -to $port -from [get_clocks clk]] {
    lappend latest [nanoseconds [$end data_arrival_time]]
  }
}
set earliest {}
foreach end [find_timing_paths -path_delay min -rise_to [get_ports wlreq] -from [get_clocks clk]] {
  lappend earliest [nanoseconds [$end data_arrival_time]]
}
figure address_skew_ns [expr {[tcl::mathfunc::max {*}$latest] - [tcl::mathfunc::min {*}$earliest]}]

close $out
