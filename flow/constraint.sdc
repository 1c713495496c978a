current_design adsm_digital

set period 5.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]

set_input_delay $io_delay -clock clk [get_ports {rst_n edges rate[*]}]
set_output_delay $io_delay -clock clk [get_ports {data[*] valid over}]

# y comes from the free-running comparator with no timing relation to clk and reaches only
# the first flop of each sampler, on either edge, which may go metastable for the second flop
# to resolve. Its setup is replaced by a bound on the wire to those flops, and it has no hold
# check.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports y]
set_false_path -hold -from [get_ports y]

set_timing_derate -late 1.05
set_timing_derate -early 0.95
