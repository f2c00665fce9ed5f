# Sequencer timing against the analog blocks

current_design elltag_seq

# Set the analog frame
# No analog block acts faster than 50 ns, so every path is held to one frame.
set frame_ns 50.0
create_clock -name analog -period $frame_ns

# Take REF_OK as the REF_SEEN latch's gate
# Its period is two frames, so each of its edges starts a frame of its own.
create_clock -name ref_ok -period [expr {2.0 * $frame_ns}] -waveform [list 0.0 $frame_ns] [get_ports ref_ok]

# Delay REF_OK as a source latency
# REF_OK leaves the bandgap's detector 1 to 10 ns after its last test settles.
set_clock_latency -source -max 10.0 [get_clocks ref_ok]
set_clock_latency -source -min 1.0 [get_clocks ref_ok]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# Delay the inputs
# EN_H leaves the level translator 0.5 to 5 ns after EN crosses its threshold.
set_input_delay -clock analog -max 5.0 [get_ports en_h]
set_input_delay -clock analog -min 0.5 [get_ports en_h]
# PG_RAW leaves the comparator's output stage 1 to 10 ns after VREG crosses.
set_input_delay -clock analog -max 10.0 [get_ports pg_raw]
set_input_delay -clock analog -min 1.0 [get_ports pg_raw]

# Leave the latch's reset release against REF_OK untimed
# EN_H and REF_OK are unrelated, so a release can meet REF_OK's falling edge at any time.
# The latch is then left set or clear, and a clear latch is set by REF_OK's next rise.
set_false_path -from [get_ports en_h] -to [get_pins u_ref_seen/RESET_B]

# Delay the outputs
# Each enable must reach its block's gate 10 ns before the frame ends.
set_output_delay -clock analog -max 10.0 [get_ports {bgr_en cmp_en ldo_en dis pg}]
set_output_delay -clock analog -min 0.0 [get_ports {bgr_en cmp_en ldo_en dis pg}]
