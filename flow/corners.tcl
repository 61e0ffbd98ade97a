# WORST SLACK AT EACH CORNER
# The stock reports give only the worst over both corners.
set channel [open [file join $::env(REPORTS_DIR) 6_corners.rpt] w]
foreach corner $::env(CORNERS) {
    puts $channel "Corner: $corner"
    foreach check {max min} {
        puts $channel [format "worst slack %s %.4f" $check [sta::worst_slack -scene $corner -$check]]
    }
}
close $channel
