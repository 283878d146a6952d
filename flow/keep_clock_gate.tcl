# The clock port must drive the pd gate alone, with no buffer ahead of it,
# because a buffer there toggles in power-down and leaks at the fast hot corner.
set clock_net [[ord::get_db_block] findNet clk]
foreach load [$clock_net getITerms] {
  puts "clock gate: [[$load getInst] getName] ([[[$load getInst] getMaster] getName]) pin [[$load getMTerm] getName]"
  set_dont_touch [get_cells [[$load getInst] getName]]
}
set_dont_touch [get_nets clk]
