proc fail {message} {
  puts stderr "Error: adder_power.tcl: $message"
  exit 1
}

foreach name {FATHOM_STA_LIBERTY FATHOM_STA_VERILOG FATHOM_STA_TOP FATHOM_STA_VECTORS FATHOM_STA_OUTPUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "environment variable $name is not set"
  }
}

read_liberty $::env(FATHOM_STA_LIBERTY)
read_verilog $::env(FATHOM_STA_VERILOG)
link_design $::env(FATHOM_STA_TOP)

# input ports by name
set inputs [dict create]
foreach port [all_inputs] {
  dict set inputs [get_full_name $port] $port
}
if {[dict size $inputs] == 0} {
  fail "design $::env(FATHOM_STA_TOP) has no input ports"
}

# read vectors
set channel [open $::env(FATHOM_STA_VECTORS) r]
set vectors {}
set line_number 0
while {[gets $channel line] >= 0} {
  incr line_number
  if {[string trim $line] eq ""} {
    continue
  }
  set fields [regexp -all -inline {\S+} $line]
  set index [lindex $fields 0]
  if {![string is digit -strict $index]} {
    fail "vectors line $line_number: index '$index' is not a number"
  }
  set levels [dict create]
  foreach field [lrange $fields 1 end] {
    if {![regexp {^([^=]+)=([01])$} $field -> name level]} {
      fail "vectors line $line_number: '$field' is not port=0 or port=1"
    }
    if {![dict exists $inputs $name]} {
      fail "vectors line $line_number: $name is not an input port of $::env(FATHOM_STA_TOP)"
    }
    if {[dict exists $levels $name]} {
      fail "vectors line $line_number: $name is given twice"
    }
    dict set levels $name $level
  }
  # an instance with any input not constant falls back to an average over its states
  foreach name [dict keys $inputs] {
    if {![dict exists $levels $name]} {
      fail "vectors line $line_number: input $name is not set"
    }
  }
  lappend vectors $index $levels
}
close $channel
if {[llength $vectors] == 0} {
  fail "no vectors in $::env(FATHOM_STA_VECTORS)"
}

set output [open $::env(FATHOM_STA_OUTPUT) w]
foreach {index levels} $vectors {
  dict for {name level} $levels {
    set_case_analysis $level [dict get $inputs $name]
  }

  # capture report_power
  sta::redirect_string_begin
  set code [catch {report_power -digits 9} message]
  set report [sta::redirect_string_end]
  if {$code} {
    fail "vector $index: report_power failed: $message"
  }

  # leakage column of the total row
  if {![regexp -line {^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$} $report]} {
    fail "vector $index: report_power header is not Group Internal Switching Leakage Total"
  }
  set totals [regexp -all -line -inline {^Total\s.*$} $report]
  if {[llength $totals] != 1} {
    fail "vector $index: report_power has [llength $totals] Total lines"
  }
  set fields [regexp -all -inline {\S+} [lindex $totals 0]]
  set leakage_w [lindex $fields 3]
  if {[llength $fields] < 5 || ![string is double -strict $leakage_w]} {
    fail "vector $index: cannot read the leakage of '[lindex $totals 0]'"
  }
  puts $output "$index $leakage_w"

  # unset_case_analysis does not invalidate the power figures; the next vector's set does
  dict for {name level} $levels {
    unset_case_analysis [dict get $inputs $name]
  }
}
close $output
