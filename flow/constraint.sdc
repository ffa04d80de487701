source /opt/signoff/sdc.tcl

# fbclk is the ring over 16 at the ring's fastest measured rate (10.06 GHz, ring bench at ff_cold, schematic),
# so its period is 1590 ps
set ref_period 4000
set fb_period 1590
create_clock -name refclk -period $ref_period [get_ports refclk]
create_clock -name fbclk -period $fb_period [get_ports fbclk]

# the 5 % derate of the flow bench's own timing, so that the flow repairs against it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set controls [get_ports {band[*] trim[*] s[*] post[*] pump_en force_en vsel[*] track_en track_pre cnt_en cnt_clr out_en pd ref_lost}]

# a quarter of the reference period outside, against refclk; the analog controls get the APB's budget
set outside [at_mean_arrival refclk]
set port_delay [expr {$ref_period / 4}]
set_input_delay {*}$outside -max $port_delay $apb_inputs
set_input_delay {*}$outside -min 0 $apb_inputs
set_output_delay {*}$outside -max $port_delay [concat $apb_outputs $controls]
set_output_delay {*}$outside -min 0 [concat $apb_outputs $controls]

# the asynchronous inputs get a zero delay only so that their paths start; the bounds below
# replace their clocked checks
set_input_delay {*}$outside 0 [get_ports {early late cnt[*] rst_n}]

# crossings, each bounded by one fb period and left without a hold check
set crossing $fb_period

# marker (falling edge of ref) and lost_ack into the fb domain's two-flop synchroniser
set fb_sync [get_pins fb_domain.inputs_sync.meta*/D]
set_max_delay $crossing -ignore_clock_latency -from [get_clocks refclk] -to $fb_sync
set_false_path -hold -from [get_clocks refclk] -to $fb_sync

# lost into the ref domain's lost_sync
set lost_sync [get_pins lost_sync.meta*/D]
set_max_delay $crossing -ignore_clock_latency -from [get_clocks fbclk] -to $lost_sync
set_false_path -hold -from [get_clocks fbclk] -to $lost_sync

# the fb count's Gray bus into two flops on the falling edge of ref; one fb period bounds the skew
# between its bits, so that a sample is never more than one count off
set gray_sync [get_pins lock_detect.gray_meta*/D]
set_max_delay $crossing -ignore_clock_latency -from [get_clocks fbclk] -to $gray_sync
set_false_path -hold -from [get_clocks fbclk] -to $gray_sync

# early and late, asynchronous from the phase detector, into a two-flop synchroniser
set flags_sync [get_pins lock_detect.flags_sync.meta*/D]
set_max_delay $crossing -ignore_clock_latency -from [get_ports {early late}] -to $flags_sync
set_false_path -hold -from [get_ports {early late}] -to $flags_sync

# cnt is read four reference cycles after its enable falls and holds still meanwhile, so it is
# quasi-static; one reference period bounds it
set_max_delay $ref_period -ignore_clock_latency -from [get_ports {cnt[*]}]
set_false_path -hold -from [get_ports {cnt[*]}]

# rst_n asserts asynchronously and is released through a reset synchroniser in each domain
set_max_delay $crossing -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# a lost reference stops the ref domain, so lost drops these outputs and the status locked bit
# straight from the fb domain, without a clock
set lost_outputs [get_ports {pump_en track_en out_en ref_lost prdata[0]}]
set_max_delay $crossing -ignore_clock_latency -from [get_clocks fbclk] -to $lost_outputs
set_false_path -hold -from [get_clocks fbclk] -to $lost_outputs
