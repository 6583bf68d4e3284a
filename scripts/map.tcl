# Usage: MUVEC_STEP=map|read|prove MUVEC_DESIGN=FILE MUVEC_TOP=NAME MUVEC_OUTPUT=FOLDER
#        MUVEC_LIBERTY=FILE MUVEC_NETLIST=FILE TMPDIR=/tmp yosys -c scripts/map.tcl

proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: $name is not set"
    exit 1
  }
  return $::env($name)
}

set step [setting MUVEC_STEP]
set design [setting MUVEC_DESIGN]
set top [setting MUVEC_TOP]
set output [setting MUVEC_OUTPUT]

switch -- $step {
  map {
    set library [setting MUVEC_LIBERTY]
    yosys read_verilog $design
    yosys synth -flatten -top $top
    yosys abc -liberty $library
    yosys opt_clean
    yosys tee -q -o $output/stat.json stat -json -liberty $library
    yosys write_verilog -noattr $output/mapped.v
  }

  read {
    # The netlist is read with no cell models, so that every instance keeps
    # the type it was written with, known to the library or not.
    yosys read_verilog $design
    yosys hierarchy -top $top
    yosys proc
    yosys write_json $output/design.json
    yosys design -reset
    yosys read_verilog [setting MUVEC_NETLIST]
    yosys write_json $output/netlist.json
  }

  prove {
    set library [setting MUVEC_LIBERTY]

    # Yosys has no SAT model of a flip-flop with an asynchronous clear or
    # preset, so async2sync turns them into logic on both sides first.

    # source design
    yosys read_verilog $design
    yosys hierarchy -top $top
    yosys proc
    yosys flatten
    yosys async2sync
    yosys rename $top gold
    yosys design -stash gold

    # netlist, each cell replaced by its Liberty function
    yosys read_liberty -ignore_miss_func $library
    yosys read_verilog [setting MUVEC_NETLIST]
    yosys hierarchy -top $top
    yosys flatten
    yosys async2sync
    yosys rename $top gate
    yosys design -stash gate

    # equivalence
    yosys design -copy-from gold -as gold gold
    yosys design -copy-from gate -as gate gate
    yosys equiv_make gold gate equiv
    yosys hierarchy -top equiv
    yosys equiv_simple
    yosys equiv_induct
    yosys equiv_status -assert
  }

  default {
    puts "Error: MUVEC_STEP is $step, not map, read or prove"
    exit 1
  }
}
