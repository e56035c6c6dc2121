# ---------------------------------------------------------------------------
# report.tcl  routed slack at one cell corner
# ---------------------------------------------------------------------------

set corner     $::env(REPORT_CORNER)
set report_dir $::env(REPORT_DIR)

# ---------------------------------------------------------------------------
# Design and constraints
# ---------------------------------------------------------------------------

foreach lib $::env(REPORT_LIBS) {
  read_liberty $lib
}
read_db  $::env(REPORT_ODB)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------------------
# Parasitics
# ---------------------------------------------------------------------------

# CTS names its buffers after the clock net, so they carry the bare
# brackets of in[4] and in[0]. The SPEF reader can't match those names and
# drops their parasitics, so they are renamed in this session only.
foreach inst [[ord::get_db_block] getInsts] {
  set name [$inst getName]
  if {[string match {clk*\[*} $name] && ![string match {*\\*} $name]} {
    $inst rename [string map {[ _ ] _} $name]
  }
}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $report_dir/$corner.spef
read_spef  $report_dir/$corner.spef

report_parasitic_annotation -report_unannotated > $report_dir/$corner.annotation
set annotation [read [set channel [open $report_dir/$corner.annotation]]]
close $channel

# CTS balances the tree with dummy loads whose outputs stay unconnected.
# Such a driver has no net to annotate, so only drivers on a net count.
set unannotated {}
foreach line [split $annotation \n] {
  if {[regexp {^\s+(\S+)/([^/\s]+)\s*$} $line -> inst_name term_name]} {
    set inst [[ord::get_db_block] findInst $inst_name]
    if {$inst eq "NULL" || [[$inst findITerm $term_name] getNet] ne "NULL"} {
      lappend unannotated $inst_name/$term_name
    }
  }
}
if {![regexp {Found \d+ unannotated drivers} $annotation]
    || ![regexp {Found \d+ partially unannotated drivers} $annotation]
    || [llength $unannotated] > 0} {
  error "nets without parasitics at the $corner corner: [join $unannotated {, }]"
}

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

check_setup -verbose > $report_dir/$corner.check
if {[file size $report_dir/$corner.check] > 0} {
  error "check_setup finds unconstrained paths at the $corner corner"
}

report_checks -path_delay max -group_path_count 5 -fields {slew cap} >  $report_dir/$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap} >> $report_dir/$corner.rpt

# A design with no timed path reports an infinite slack, which must not
# pass as a margin.
proc finite_slack {side} {
  set slack [sta::worst_slack -$side]
  if {abs($slack) > 1e6} {
    error "no $side path was timed"
  }
  return $slack
}

puts [format "setup_slack_ns = %.4f" [finite_slack max]]
puts [format "hold_slack_ns = %.4f"  [finite_slack min]]
