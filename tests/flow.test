# Slack and routing figures of the flow's reports, as scripts/flow.tcl reads them

set flow_check [interp create]
$flow_check eval [list source [file join $root scripts flow.tcl]]
set flow_fixtures [file join $root tests fixtures flow]

proc flow_slacks {folder name} {
    $::flow_check eval [list flow::corner_slacks [file join $folder $name] {slow fast}]
}

proc flow_worst {folder name check} {
    $::flow_check eval [list flow::worst [flow_slacks $folder $name] $check]
}

proc flow_violations {folder name} {
    $::flow_check eval [list flow::route_violations [file join $folder $name]]
}

# A real run: hold is worst at the fast corner, setup at the slow one
test flow.real_setup {flow_worst $flow_fixtures 6_corner_slack.rpt setup} 18307.2617 1e-4
test flow.real_hold {flow_worst $flow_fixtures 6_corner_slack.rpt hold} 0.2065 1e-4
test flow.real_violations {flow_violations $flow_fixtures 5_2_route.json} 0

# The worst of unequal slacks, whichever corner holds it
set flow_cases [file join $cases flow]
test flow.hold_fast_worse {flow_worst $flow_cases hold_fast_worse.rpt hold} -0.04 1e-6
test flow.setup_slow_worse {flow_worst $flow_cases hold_fast_worse.rpt setup} 12.5 1e-6
test flow.hold_slow_worse {flow_worst $flow_cases hold_slow_worse.rpt hold} -0.04 1e-6
test flow.setup_fast_worse {flow_worst $flow_cases hold_slow_worse.rpt setup} 12.5 1e-6
test flow.violations {flow_violations $flow_cases route_seven.json} 7

# Missing or garbled reports fail
test_error flow.no_fast_hold {flow_slacks $flow_cases no_fast_hold.rpt} "no hold slack for the fast corner*"
test_error flow.garbled {flow_slacks $flow_cases garbled.rpt} "unread line*fast setup nan*"
test_error flow.no_report {flow_slacks $flow_cases absent.rpt} "no corner slack report*"
test_error flow.no_count {flow_violations $flow_cases route_no_count.json} "no detailedroute__route__drc_errors*"
test_error flow.garbled_count {flow_violations $flow_cases route_garbled.json} "*not a count"
test_error flow.no_metrics {flow_violations $flow_cases absent.json} "no routing metrics*"

interp delete $flow_check
