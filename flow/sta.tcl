# One library corner, one session (as sign-off times it): the routed decoder with its
# extracted parasitics, the project's SDC and a 5% derate. Prints one line for each
# TRIM to SEL and DCTRIM to DSEL pair and delay type, "path FROM TO max|min SLACK", or
# "untimed ..." where OpenSTA finds no constrained path; flow/run.py judges these lines.
foreach name {STA_LIB STA_ODB STA_SDC STA_SPEF STA_CORNER} {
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

puts "corner $::env(STA_CORNER)"
foreach {code selects} {TRIM SEL DCTRIM DSEL} {
  foreach input [get_ports "$code\[*\]"] {
    foreach output [get_ports "$selects\[*\]"] {
      foreach type {max min} {
        set from [get_full_name $input]
        set to [get_full_name $output]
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
  }
}
puts "antenna"
check_antennas
puts "done"
