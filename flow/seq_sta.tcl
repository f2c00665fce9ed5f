# Sequencer timing at one corner

# Load the routed design
read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)

# Time the latch's reset arc too
# OpenSTA leaves preset and clear arcs out unless told, which would drop EN_H to Q.
set sta_preset_clear_arcs_enabled 1

# Read the constraints and the extracted wires
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)
set_propagated_clock [get_clocks ref_ok]

# List every timed path by its ends
foreach delay {max min} {
  set ends [find_timing_paths -path_delay $delay -group_path_count 1000 -endpoint_path_count 1000]
  foreach path_end $ends {
    set start [get_full_name [lindex [[$path_end path] pins] end]]
    set end [get_full_name [$path_end pin]]
    puts "seq_sta: path $delay $start $end [sta::format_time [$path_end slack] 4]"
  }
}

# Report the worst slacks
puts "seq_sta: setup_slack_ns [format %.4f [worst_slack -max]]"
puts "seq_sta: hold_slack_ns [format %.4f [worst_slack -min]]"
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap}

# Check the antenna rule on the routed nets
check_antennas
