# One Liberty corner of the routed tokbiq_cal, on its own (benches/flow/run.py runs it once for slow
# and once for fast), so that no multi-corner session mixes them: the final database, the flow's
# extraction (6_final.spef: OpenRCX with the platform's rules, nominal RC; the SDC's 5% net derate is
# the only RC spread), the SDC with the tree built, clocks propagated.
# Environment: TOKBIQ_CORNER (slow or fast), TOKBIQ_LIB, TOKBIQ_ODB, TOKBIQ_SPEF, TOKBIQ_SDC.
foreach name {TOKBIQ_CORNER TOKBIQ_LIB TOKBIQ_ODB TOKBIQ_SPEF TOKBIQ_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta_corner: $name is not set" }
}
foreach name {TOKBIQ_LIB TOKBIQ_ODB TOKBIQ_SPEF TOKBIQ_SDC} {
  if {![file readable $::env($name)]} { error "sta_corner: no file $::env($name) ($name)" }
}
puts "tokbiq_sta corner $::env(TOKBIQ_CORNER) liberty [file tail $::env(TOKBIQ_LIB)]"

read_liberty $::env(TOKBIQ_LIB)
read_db $::env(TOKBIQ_ODB)
# the SPEF before the SDC (at_mean_arrival picks its register on the extracted tree), and again after
# it: a load set after a SPEF is timed wrongly until the SPEF is read again
read_spef $::env(TOKBIQ_SPEF)
set ::clock_tree_built 1
source $::env(TOKBIQ_SDC)
read_spef $::env(TOKBIQ_SPEF)

# the derates as the session holds them, for flowreport.py to check (the SDC as written back)
set sdc_copy [file join [pwd] "sta_$::env(TOKBIQ_CORNER).sdc"]
write_sdc -no_timestamp $sdc_copy
set fh [open $sdc_copy]
foreach line [split [read $fh] "\n"] {
  if {[regexp {^set_timing_derate\s+(.*)$} $line -> derate]} { puts "tokbiq_sta derate $derate" }
}
close $fh

# output pins that drive no net (the clock tree's dummy loads): nothing to annotate on them
foreach pin [get_pins -hierarchical * -filter "direction == output"] {
  set net [get_nets -quiet -of_objects $pin]
  if {$net eq "" || $net eq "NULL" || [catch {get_full_name $net}]} {
    puts "tokbiq_sta driver_no_net [get_full_name $pin]"
  }
}
report_parasitic_annotation -report_unannotated
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4 -fields {slew cap input_pins} -format full_clock_expanded
report_checks -path_delay min -digits 4 -fields {slew cap input_pins} -format full_clock_expanded
check_setup -verbose
puts "tokbiq_sta end"
