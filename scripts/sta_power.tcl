# Usage: MUVEC_POWER_LIBERTY=cells.lib MUVEC_POWER_NETLIST=top.v MUVEC_POWER_TOP=top
#   MUVEC_POWER_CASE=forced|vectors|half|uneven MUVEC_POWER_LEVELS="port 1 port 0 ..."
#   MUVEC_POWER_STORED="instance/pin 1 ..." (a level, or a duty in the half and uneven cases)
#   MUVEC_POWER_DUTIES="port 0.5 ..."
#   sta -no_init -no_splash -exit scripts/sta_power.tcl

proc setting {name} {
  global env
  if {![info exists env($name)] || $env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
  return $env($name)
}

proc optional {name} {
  global env
  if {![info exists env($name)]} {
    return {}
  }
  return $env($name)
}

set library [setting MUVEC_POWER_LIBERTY]
set netlist [setting MUVEC_POWER_NETLIST]
set top [setting MUVEC_POWER_TOP]
set case [setting MUVEC_POWER_CASE]

# Design
# Every muvec cell file names the same library (muvec_tt), and a second library
# of that name gives warning 1140 and is not read as its own. The caller
# therefore merges the cell files into one fresh library, as the library step
# does, and this script reads that one file.
read_liberty $library
read_verilog $netlist
link_design $top
puts "sta_power.tcl: OpenSTA [sta::version], case $case"

# Input states
# report_power evaluates each when string with the constant simulator first,
# which set_case_analysis and set_logic_zero/one feed, and a when that holds
# gives its group's value alone. Duties from set_power_activity only reach the
# duty-weighted sum of the groups, which is the route of the half and uneven
# cases.
if {$case eq "forced" || $case eq "vectors"} {
  array set levels [setting MUVEC_POWER_LEVELS]
  foreach port [get_ports [all_inputs]] {
    set name [get_full_name $port]
    if {![info exists levels($name)]} {
      puts "Error: input $name has no level in MUVEC_POWER_LEVELS"
      exit 1
    }
    set_case_analysis $levels($name) $port
    puts "case $name $levels($name)"
  }

  # OpenSTA 3.1 leaves a flip-flop's output unknown even with its clear
  # asserted, so a when naming it never holds. We force the output on the
  # instance's pin, because a constant on the output port does not reach it.
  foreach {name level} [optional MUVEC_POWER_STORED] {
    set pin [get_pins -quiet $name]
    if {[llength $pin] != 1} {
      puts "Error: stored output $name is not one pin of the design"
      exit 1
    }
    set_case_analysis $level $pin
    puts "stored $name $level"
  }
} elseif {$case eq "half" || $case eq "uneven"} {
  array set duties [setting MUVEC_POWER_DUTIES]
  foreach port [get_ports [all_inputs]] {
    set name [get_full_name $port]
    if {![info exists duties($name)]} {
      puts "Error: input $name has no duty in MUVEC_POWER_DUTIES"
      exit 1
    }
    set_power_activity -input_ports $port -density 0 -duty $duties($name)
    puts "duty $name $duties($name)"
  }

  # OpenSTA 3.1 derives the duty of a flip-flop output whose next_state names
  # its own variable from the order the function is written in, so the caller
  # gives that duty on the pin.
  foreach {name duty} [optional MUVEC_POWER_STORED] {
    set pin [get_pins -quiet $name]
    if {[llength $pin] != 1} {
      puts "Error: stored output $name is not one pin of the design"
      exit 1
    }
    set_power_activity -pins $pin -density 0 -duty $duty
    puts "stored $name $duty"
  }
} else {
  puts "Error: case $case is not forced, vectors, half or uneven"
  exit 1
}

# Reports
puts "report design"
report_power -digits 6
puts "report instances"
report_power -instances [get_cells *] -digits 6
puts "report end"
