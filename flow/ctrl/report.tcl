proc captured { command } {
  sta::redirect_string_begin
  uplevel 1 $command
  return [sta::redirect_string_end]
}

proc section { out name text } {
  puts $out "@@ $name"
  puts -nonewline $out $text
  puts $out "@@ end"
}

read_liberty $env(FLOW_LIBERTY)
read_db $env(FLOW_RESULTS)/6_final.odb
read_spef $env(FLOW_RESULTS)/6_final.spef
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]

set out [open $env(FLOW_FIGURES) w]
section $out check_setup [captured {check_setup -verbose}]
section $out setup_slack [captured {report_worst_slack -max -digits 4}]
section $out setup_tns [captured {report_tns -max -digits 4}]
section $out hold_slack [captured {report_worst_slack -min -digits 4}]
section $out hold_tns [captured {report_tns -min -digits 4}]
section $out electrical [captured {report_check_types -max_slew -max_capacitance -max_fanout -violators}]
section $out area [captured {report_design_area}]
# The worst STROBE-to-output path (launched at STROBE's rise) and the worst path from the
# control pins to a latch's D (the setup that the datasheet publishes), for scripts/ctrl_wires.py
section $out strobe_to_output [captured {report_checks -path_delay max -to [all_outputs] -format full -digits 4}]
section $out input_to_latch [captured {report_checks -path_delay max -from [get_ports {WORD[*] ATT[*] EQ}] -to [all_registers -data_pins] -format full -digits 4}]
close $out

# Paths for the log
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}
