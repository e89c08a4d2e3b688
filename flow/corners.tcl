# worst setup and hold slack at each corner, with the final parasitics
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {side check} {max setup min hold} {
    set path [lindex [find_timing_paths -corner $corner -path_delay $side -sort_by_slack] 0]
    if { $path eq "" } {
      error "no $check path at corner $corner"
    }
    puts $report "$corner $check [sta::format_time [$path slack] 4] [get_full_name [$path pin]]"
  }
}
close $report
