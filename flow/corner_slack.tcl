# Worst setup and hold slack at each corner
set slack_file [file join $::env(REPORTS_DIR) corner_slack.txt]
set stream [open $slack_file w]
foreach corner $::env(CORNERS) {
  puts $stream "setup $corner [worst_slack -corner $corner -max]"
  puts $stream "hold $corner [worst_slack -corner $corner -min]"
}
close $stream
