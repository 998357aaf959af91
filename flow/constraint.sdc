current_design trim_sar

set period 100.0
set io_delay 20.0

create_clock -name clk -period $period [get_ports clk]
set_input_delay $io_delay -clock clk [get_ports {start cmp}]
set_output_delay $io_delay -clock clk [get_ports {cal done code[*]}]

# rst_n is asynchronous and passes through a two-flop synchroniser.
set_false_path -from [get_ports rst_n]

# STROBE GATE
# strobe is clk gated by strobe_enable, which changes on the falling edge.
# OpenSTA times no gate whose output only drives a port, so the enable is
# checked against the gate's clock pin, before the rising edge and after the
# falling one. The gate is found from the enable net, since its name changes
# from run to run.
create_generated_clock -name strobe -combinational -source [get_ports clk] [get_ports strobe]

set enable_pin [get_pins -of_objects [get_nets strobe_enable] -filter "direction == input"]
set gate [get_cells -of_objects $enable_pin]
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
    if {[llength [get_property $pin clocks]] > 0} {
        set clock_pin $pin
    }
}
set_data_check -rise_from $clock_pin -to $enable_pin -setup 0
set_data_check -fall_from $clock_pin -to $enable_pin -hold 0

# Without these OpenSTA pairs each check with an edge a cycle away. It warns
# that the pin is no endpoint (STA-1551), and the lines still take effect.
set_multicycle_path -setup 1 -to $enable_pin
set_multicycle_path -hold -1 -to $enable_pin
