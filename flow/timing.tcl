define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    puts "== $check $corner"
    report_checks -path_delay $delay -corner $corner -format slack_only -digits 3
  }
}
puts "== end"
