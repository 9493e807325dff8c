# DRC counts from the flow's own reports, run by flow/qualifier.sh as
#   tclsh flow/qualifier_drc.tcl LOG_DIR REPORTS_DIR
# Prints, each exactly once:
#   route drc N     the detailed router's violations after its last iteration
#   route antenna N nets that break the antenna rule after routing
#   final drc N     KLayout's count on the final GDS (make drc)
# and exits non-zero when a report is missing or does not parse.
package require json

proc fail { message } {
  puts stderr "qualifier_drc: $message"
  exit 1
}

proc read_text { path } {
  if { ![file readable $path] } {
    fail "$path is missing"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

proc count_of { value what } {
  set value [string trim $value]
  if { ![string is integer -strict $value] || $value < 0 } {
    fail "$what '$value' is not a count"
  }
  return $value
}

if { $argc != 2 } {
  fail "usage: qualifier_drc.tcl LOG_DIR REPORTS_DIR"
}
lassign $argv log_dir reports_dir

# router metrics
set route_json [file join $log_dir 5_2_route.json]
if { [catch { json::json2dict [read_text $route_json] } metrics] } {
  fail "$route_json does not parse"
}
foreach {name key} {
  route detailedroute__route__drc_errors
  antenna detailedroute__antenna__violating__nets
} {
  if { ![dict exists $metrics $key] } {
    fail "$route_json has no $key"
  }
  set $name [count_of [dict get $metrics $key] "$key in $route_json"]
}

# KLayout's database must be whole and list the deck's rules
set database [file join $reports_dir 6_drc.lyrdb]
set text [read_text $database]
if { ![regexp {</report-database>\s*$} $text] || ![regexp {<category>} $text] } {
  fail "$database is cut short or lists no rules"
}
set final [count_of [read_text [file join $reports_dir 6_drc_count.rpt]] "6_drc_count.rpt"]
# the flow counts value lines, one for each marker
set markers [regexp -all {<item>} $text]
if { $markers != $final } {
  fail "6_drc_count.rpt gives $final but $database holds $markers markers"
}

puts "route drc $route"
puts "route antenna $antenna"
puts "final drc $final"
