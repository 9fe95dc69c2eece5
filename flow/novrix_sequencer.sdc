set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports clk]

# The delay line starts every compute window from gclk, so the row addresses
# are timed against gclk at its own pin rather than against clk.
create_generated_clock -name gclk -source [get_ports clk] -divide_by 1 [get_ports gclk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drivers and loads
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# wsel and rsel run across all 16 columns
set_load 0.020 [get_ports {wsel rsel}]

# The host launches its inputs on the rising edge and keeps the first half of
# the cycle for its own logic. Inputs must be held for 0.5 ns after the edge,
# because the address and data registers clock a gate delay after clk.
set_input_delay -clock clk -max [expr {$clk_period / 2}] $inputs
set_input_delay -clock clk -min 0.5 $inputs

# Release and precharge take at least 0.7 ns from gclk before word line A
# opens, and the decoders are given 0.2 ns of that, so row_a and row_b must
# settle within 0.5 ns of gclk at the pins. rsel steers the latches and is
# held to the same budget. None of them is used from the end of sense to the
# next edge, so their hold counts from clk and they may change right after it.
set row_ports [get_ports {row_a[*] row_b[*] rsel}]
set_output_delay -clock gclk -max [expr {$clk_period - 0.5}] $row_ports
set_output_delay -clock clk -min 0.0 -add_delay $row_ports

# Write-back opens on the falling edge, and 1 ns is kept for the row decoder
# and the write drivers. Write-back ends in the release window, at least
# 100 ps long, so these outputs hold for 0.1 ns after the rising edge.
set write_ports [get_ports {row_d[*] data[*] wop wsel}]
set_output_delay -clock clk -max [expr {$clk_period / 2 + 1.0}] $write_ports
set_output_delay -clock clk -min -0.1 $write_ports
