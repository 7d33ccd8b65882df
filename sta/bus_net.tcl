# sourced after the settings that run_opensta writes beside the netlist

foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design $design
read_spef $parasitics

puts "irlpi net"
report_net -digits 6 $net

create_clock -name clock -period $period [get_ports $clock_port]
set_propagated_clock [all_clocks]
set_input_transition -rise $clock_rise [get_ports $clock_port]
set_input_transition -fall $clock_fall [get_ports $clock_port]
foreach {port level} $cases {
  set_case_analysis $level [get_ports $port]
}
set_load $load [get_ports $load_port]
set_output_delay 0 -clock clock [get_ports $load_port]

# report_dcalc crashes under ccs_ceff in OpenSTA 3.1.0, so the figures come from path reports
# a calculator takes up a reduced model that an earlier one or report_net left on the net, and
# dmp_ceff_two_pole then gives no wire delay, so the SPEF is read again for each calculator
foreach calculator $calculators {
  read_spef $parasitics
  foreach edge {rise fall} {
    puts "irlpi report $calculator $edge"
    if {[catch {
      set_delay_calculator $calculator
      report_checks -path_delay max -${edge}_through [get_pins $driver_pin] -through [get_pins $far_pin] \
        -format full_clock_expanded -fields {input_pins slew cap} -digits 4
    } message]} {
      puts "irlpi failed $calculator $edge: [string map {"\n" " "} $message]"
    }
  }
}
puts "irlpi done"
