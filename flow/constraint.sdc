current_design fracn_logic

set period 4000
set io_budget [expr {0.2 * $period}]

create_clock -name clk_ref -period $period [get_ports clk_ref]
create_clock -name div_clk -period $period [get_ports div_clk]

# reference domain ports
set ref_inputs [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*]}]
set ref_outputs [get_ports {prdata[*] pready lock band[*] trim[*] icp[*] skew[*] preset_en cp_en ring_en gear}]
set_input_delay $io_budget -clock clk_ref $ref_inputs
set_output_delay $io_budget -clock clk_ref $ref_outputs

# divider program and DTC code are taken at the falling divider edge
set_output_delay $io_budget -clock div_clk -clock_fall [get_ports {ratio[*] dtc_code[*]}]

# early leaves sense_ff at most 73.8 ps after the reference edge, which comes with the
# div_clk edge in lock (sense_early_delay_ps of the cp bench at ss_0p665v_125c on
# 75d0cea, worst of trim codes -16 to 15 and of both edges, 1 fF on early)
set_input_delay 73.8 -clock div_clk [get_ports early]

set_load 1.0 [all_outputs]

# Both domains run at 250 MHz from unrelated edges. Every crossing goes through a
# two-flop synchroniser, a toggle or a quasi-static hold, and the Gray count needs its
# bits to land within one destination cycle, so crossings are held to one period of
# data path and carry no hold check.
set_max_delay $period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_max_delay $period -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk_ref]
