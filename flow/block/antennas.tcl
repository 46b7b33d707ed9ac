# List every net that breaks an antenna rule, for flow/block/antennas.py.
proc write_antenna_listing {path report} {
  set violations [check_antennas -report_file $report]
  set listing [open $path w]
  puts $listing "violating nets: $violations"
  if {$violations > 0} {
    foreach net [[ord::get_db_block] getNets] {
      if {[$net getSigType] == "SIGNAL" && [check_antennas -net [$net getName]] > 0} {
        puts $listing [$net getName]
      }
    }
  }
  close $listing
  return $violations
}
