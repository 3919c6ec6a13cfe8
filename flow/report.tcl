# Routed design reports, one Liberty at a time

foreach name {SAR_REPORT SAR_LIBERTY SAR_ODB SAR_SPEF SAR_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "sar_flow error: $name is not set"
    exit 1
  }
}

# load the routed design with one Liberty and its parasitics
read_liberty $::env(SAR_LIBERTY)
read_db $::env(SAR_ODB)
set ::clock_tree_built 1
if {$::env(SAR_REPORT) eq "power"} {
  set ::sar_clock_period 250.0
}
read_sdc $::env(SAR_SDC)
read_spef $::env(SAR_SPEF)

# every driver must carry extracted parasitics
puts "== parasitics"
report_parasitic_annotation

switch $::env(SAR_REPORT) {
  timing {
    # untimed paths first, so that none passes unseen
    puts "== check_setup"
    check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
    puts "== end check_setup"

    puts "== setup"
    report_worst_slack -max -digits 4
    puts "== hold"
    report_worst_slack -min -digits 4

    puts "== paths"
    report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
    report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
  }
  power {
    # the specification's 4 MHz clock, and the search's toggling over a calibration
    set_power_activity -global -activity $::env(SAR_ACTIVITY)
    set_power_activity -input -activity $::env(SAR_ACTIVITY)
    puts "== power"
    report_power -digits 6
  }
  design {
    # logic cells and their area, without fillers
    set cells 0
    set area 0.0
    set block [ord::get_db_block]
    foreach inst [$block getInsts] {
      set master [$inst getMaster]
      if {[string match CORE_SPACER [$master getType]]} continue
      incr cells
      set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
    }
    puts "== design"
    puts [format "logic cells %d" $cells]
    puts [format "logic area %.3f um2" $area]

    puts "== antennas"
    check_antennas -verbose
  }
  default {
    puts "sar_flow error: unknown report $::env(SAR_REPORT)"
    exit 1
  }
}
puts "== end"
