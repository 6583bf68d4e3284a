# Usage: MUVEC_LIBERTY="a.lib b.lib" sta -no_init -no_splash -exit scripts/read_liberty.tcl
# sta passes no arguments to its command file, so the environment variable is the usual route;
# argv is read first for shells that do pass them.

set files {}
if {[info exists argv]} {
  set files $argv
}
if {[llength $files] == 0 && [info exists env(MUVEC_LIBERTY)]} {
  set files $env(MUVEC_LIBERTY)
}
if {[llength $files] == 0} {
  puts "Error: no Liberty file named in the arguments or in MUVEC_LIBERTY"
  exit 1
}

# Read each file
# The reader's messages are captured so that a warning fails the read as an error does.
# Every muvec file of a corner names the same library, so two of them read in one run give
# warning 1140; read each written cell file in a run of its own.
set status 0
foreach file $files {
  sta::redirect_string_begin
  set failed [catch {read_liberty $file} message]
  set messages [sta::redirect_string_end]
  puts -nonewline $messages
  if {$failed} {
    puts "Error: read_liberty $file failed: $message"
    set status 1
    continue
  }
  if {[string match "*Warning*" $messages] || [string match "*Error*" $messages]} {
    set status 1
  }

  set names {}
  foreach cell [get_lib_cells -quiet */*] {
    if {[get_property $cell filename] eq $file} {
      lappend names [get_full_name $cell]
    }
  }
  puts "read_liberty $file: [llength $names] cells $names"
}

exit $status
