# LOAD REGISTER ON THE CLOCK ROOT
# The register that launches load is clocked straight from the clk_fs pin, ahead of the
# balanced tree, because the tree's latency at the slow corner alone would use up the load
# window. The other registers have most of an LO cycle more.
set block [ord::get_db_block]
set net [[$block findBTerm load] getNet]
while 1 {
  set driver ""
  foreach pin [$net getITerms] {
    if {[$pin isOutputSignal]} { set driver [$pin getInst] }
  }
  if {$driver eq ""} { error "no register drives load" }
  if {[[$driver getMaster] isSequential]} { break }
  set net [[$driver findITerm A] getNet]
}
set register [$driver getName]
set clock_pin [$driver findITerm CLK]
$clock_pin disconnect
$clock_pin connect [$block findNet clk_fs]
puts "load register $register clocked from the clk_fs pin"

# REPAIR AGAINST THE BUILT TREE
set ::clock_tree_built 1
read_sdc $::env(SELECT_SDC)
set_propagated_clock [get_clocks clk_fs]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
