foreach corner $::env(CORNERS) {
  puts "setup_slack $corner [sta::worst_slack -max -corner $corner]"
  puts "hold_slack $corner [sta::worst_slack -min -corner $corner]"
}
