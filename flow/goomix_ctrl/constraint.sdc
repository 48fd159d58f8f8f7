# goomix_ctrl: 10 MHz, 5 % derate on every delay
current_design goomix_ctrl

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rst_n comes from the chip's reset synchroniser on the same clock
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports rst_n]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {en ready}]

# en_req is asynchronous and enters through the two-flop synchroniser
set_false_path -from [get_ports en_req]
