# Routed block timed at one corner

# Inputs come from the environment: FLOW_RESULTS, CORNER, CORNER_LIB, CORNER_RC, FLOW_SDC
foreach name {FLOW_RESULTS CORNER CORNER_LIB CORNER_RC FLOW_SDC} {
  if { ![info exists ::env($name)] } {
    puts "timing error: $name is not set"
    exit 1
  }
}
set corner $::env(CORNER)

# Load the routed block with this corner's library alone
read_liberty $::env(CORNER_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb

# Extract with this corner's RC rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RC)
set spef $::env(FLOW_RESULTS)/6_final_$corner.spef
write_spef $spef
read_spef $spef

# Read the constraints with the tree built, so that port budgets count from its mean arrival
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Report the worst slack of the paths that each clock captures
proc worst_slack { delay clock_spec } {
  set paths [find_timing_paths -path_delay $delay {*}$clock_spec \
               -group_path_count 1 -endpoint_path_count 1 -unique_paths_to_endpoint]
  set worst ""
  foreach path $paths {
    set slack [get_property $path slack]
    if { $worst eq "" || $slack < $worst } {
      set worst $slack
    }
  }
  if { $worst eq "" } {
    return none
  }
  return [format "%.4f" $worst]
}

foreach clock [all_clocks] {
  set name [get_name $clock]
  puts "timing $corner $name setup [worst_slack max [list -to $clock]]"
  puts "timing $corner $name hold [worst_slack min [list -to $clock]]"
  puts "timing $corner $name.fall setup [worst_slack max [list -fall_to $clock]]"
  puts "timing $corner $name.fall hold [worst_slack min [list -fall_to $clock]]"
}

# Count endpoints that nothing constrains
with_output_to_variable text { check_setup -unconstrained_endpoints }
set unconstrained 0
regexp {There (?:is|are) (\d+) unconstrained endpoint} $text -> unconstrained
puts "timing $corner unconstrained $unconstrained"
puts "timing $corner done"
