# SAR timing constraints

create_clock -name clk -period 50 [get_ports clk]

# Derate every cell and net by 5 percent
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# cmp comes from the comparator's set-reset latch, which changes only after the falling edge
# The latch is given 20 ns of the low phase to resolve, and is taken to change no sooner than 0.5 ns
# after the edge (clock inverter, latch, buffer and set-reset stage).
set_input_delay -clock clk -clock_fall -max 20 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports cmp]

# The DAC and the chip take the code within half a cycle and keep no hold on it
set_output_delay -clock clk -max 25 [get_ports {code[*] half done}]
set_output_delay -clock clk -min 0 [get_ports {code[*] half done}]

# en, vcc_good, vddd_good and recal are slow levels that pass reset-release or two-stage synchronisers
# check_setup therefore names these four ports and the first stages vcc_sync[0] and recal_sync[0] as
# untimed; the flow bench accepts those and fails on any other.
set_false_path -from [get_ports {en vcc_good vddd_good recal}]
