# One library corner, one session (as sign-off times it): the routed decoder with its
# extracted parasitics, the project's SDC and a 5% derate. STA_PAIRS lists the code bit to
# select pairs to time, "FROM TO" a line. Prints "path FROM TO max|min SLACK" for each, or
# "untimed ..." where OpenSTA finds no constrained path; flow/run.py judges these lines.
foreach name {STA_LIB STA_ODB STA_SDC STA_SPEF STA_CORNER STA_PAIRS} {
  if { ![info exists ::env($name)] } {
    puts "error: $name is not set"
    exit 1
  }
}
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set file [open $::env(STA_PAIRS)]
set pairs [split [string trim [read $file]] "\n"]
close $file

puts "corner $::env(STA_CORNER)"
foreach pair $pairs {
  lassign $pair from to
  set input [get_ports $from]
  set output [get_ports $to]
  foreach type {max min} {
    # a name that matches no port counts as untimed
    if { [llength $input] != 1 || [llength $output] != 1 } {
      puts "untimed $from $to $type"
      continue
    }
    set paths [find_timing_paths -from $input -to $output -path_delay $type]
    if { [llength $paths] == 0 } {
      puts "untimed $from $to $type"
      continue
    }
    set slack [get_property [lindex $paths 0] slack]
    if { $slack eq "INF" || $slack eq "" } {
      puts "untimed $from $to $type"
    } else {
      puts [format "path %s %s %s %.4f" $from $to $type $slack]
    }
  }
}
puts "antenna"
check_antennas
puts "done"
