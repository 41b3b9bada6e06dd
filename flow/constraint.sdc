# rx_digital on ck250
current_design rx_digital

create_clock -name ck250 -period 4.0 [get_ports ck250]

# Set by the flow's hook after clock tree synthesis and by the timing bench.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks ck250]
}

# 5% on cell and net delays, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set inputs [get_ports {ck250 rst_n demux[*] address[*] write_data[*] write read}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]

# Demultiplexer words, captured on the falling edge. They change after the rising edge of ck250 at the
# demultiplexers by the outputs' delay after their ck180 source edge less ck250's own delay after that edge:
# (787 to 791) - 531 = 256 to 260 ps at slow and 404 - 279 = 125 ps at fast, from the block figures of the
# lane bench in the CI run of commit 7ac7b9f (schematic clocking; Receive lane datasheet, Results, Blocks).
set demux [get_ports {demux[*]}]
set_input_delay -clock ck250 -max 0.260 $demux
set_input_delay -clock ck250 -min 0.125 $demux

# The register bus comes from a master on ck250: 40% of the cycle for its clock to output and wiring.
set bus [get_ports {address[*] write_data[*] write read}]
set_input_delay -clock ck250 -max 1.6 $bus
set_input_delay -clock ck250 -min 0.1 $bus

# Reset asserts asynchronously, as the RTL has it, and is released on ck250 by the same master, so its
# release gets the bus delays and recovery and removal are timed against them.
set_input_delay -clock ck250 -max 1.6 [get_ports rst_n]
set_input_delay -clock ck250 -min 0.1 [get_ports rst_n]

# Read data and words go to registers on ck250: 40% of the cycle for wiring and their setup.
set registered [get_ports {read_data[*] word[*] word_valid}]
set_output_delay -clock ck250 -max 1.6 $registered
set_output_delay -clock ck250 -min 0.0 $registered

# The DAC codes only change after a register write and nothing samples them, so they need to settle
# within the cycle.
set codes [get_ports {tap_dac[*] thr_dac[*] delay_code[*] en_long}]
set_output_delay -clock ck250 -max 0.0 $codes
set_output_delay -clock ck250 -min 0.0 $codes
