current_design obeliq_ctrl

# the analog blocks take the outputs against the edges at the clock ports, so
# every port budget counts from there

set ref_period 4000
set pclk_period 4000
# dclk is half the ring rate. The calibration keeps no band above the first one
# past 5 GHz, whose top is 6.114 GHz in the osc bench at ff 125 C (6.095 GHz at
# -40 C), so dclk runs at 3.057 GHz at most
set dclk_period 327
# the pump fires at most once a reference cycle
set pulse_period 4000

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name pclk -period $pclk_period [get_ports pclk]
create_clock -name dclk -period $dclk_period [get_ports dclk]
create_clock -name upq -period $pulse_period [get_ports upq]
create_clock -name dnq -period $pulse_period [get_ports dnq]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set analog_outputs [get_ports {band[*] m[*] g[*] pl[*] ps[*] preset vco_en rstn fll_en dz_sel
                               boost_en pull kick ss_en tp_run d[*] modulus blank}]
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr irq}]
set async_inputs [get_ports {near tp_trip presetn}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

set_input_delay -max [expr {0.2 * $pclk_period}] -clock pclk $apb_inputs
set_input_delay -min 0 -clock pclk $apb_inputs
set_output_delay -max [expr {0.2 * $pclk_period}] -clock pclk $apb_outputs
set_output_delay -min 0 -clock pclk $apb_outputs

# kick must rise ahead of the next gm pulse, and the DTC code, the modulus bit and the
# blank are taken after the reference's falling edge; the settings are static by comparison
set_output_delay -max [expr {0.5 * $ref_period}] -clock ref_clk $analog_outputs
set_output_delay -min 0 -clock ref_clk $analog_outputs

# near, tp_trip and presetn have no phase to ref_clk. The input delay only gives
# them an arrival, and the bound below replaces the cycle. 400 ps keeps the timer
# count and the near run within a tenth of a reference cycle of the comparator
set_input_delay 0 -clock ref_clk $async_inputs
set_max_delay -ignore_clock_latency 400 -from [get_ports {near tp_trip}]
set_max_delay -ignore_clock_latency $ref_period -from [get_ports presetn]
set_false_path -hold -from $async_inputs

# crossings, each bounded by the faster clock's period. The dclk Gray codes
# must reach the reference samplers within one dclk cycle, so that a sample is
# never more than one count off, and the toggles and handshakes within one cycle
# of the slower clocks
proc bound_crossing {from to bound} {
  set_max_delay -ignore_clock_latency $bound -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}
bound_crossing dclk ref_clk $dclk_period
bound_crossing ref_clk pclk [expr {min($ref_period, $pclk_period)}]
bound_crossing pclk ref_clk [expr {min($ref_period, $pclk_period)}]
foreach pulse {upq dnq} {
  bound_crossing $pulse ref_clk [expr {min($ref_period, $pulse_period)}]
  bound_crossing ref_clk $pulse [expr {min($ref_period, $pulse_period)}]
}
