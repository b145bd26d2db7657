# Antenna repair after detailed routing

# The first detailed route takes its pin access from global routing. A diode added here has none,
# so the reroute searches pin access again.
set reroute_args [lsearch -all -inline -not -exact $::all_args -no_pin_access]
set iteration 0
while { [check_antennas] && $iteration < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) } {
  repair_antennas
  detailed_route {*}$reroute_args
  incr iteration
}
