# slow with max RC, fast with min RC, from the kit's calibre rules; the nominal set is for the
# transistor benches alone
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
foreach extreme {max min nom} {
  extract_parasitics -ext_model_file $rules.$extreme.calibre
  write_spef $::env(RESULTS_DIR)/6_final_$extreme.spef
}
foreach {corner extreme} {slow max fast min} {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final_$extreme.spef
}

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    puts $report [format "%s %s %.4f" $corner $check [sta::worst_slack -corner $corner -$side]]
  }
}
close $report
foreach corner {slow fast} {
  foreach side {max min} {
    report_checks -corner $corner -path_delay $side -group_path_count 3 -format full_clock_expanded \
      >> $::env(REPORTS_DIR)/6_corners_paths.rpt
  }
}
