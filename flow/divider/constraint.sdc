current_design divider

# ports are packed: in = {ck2, refb, en, n[5:0]}, out = {fb, preset}
set ck2 [get_ports {in[8]}]
set refb [get_ports {in[7]}]
set en [get_ports {in[6]}]
set word [get_ports {in[5] in[4] in[3] in[2] in[1] in[0]}]
set fb [get_ports {out[1]}]
set preset [get_ports {out[0]}]

create_clock -name ck2 -period 1.0 $ck2
create_clock -name refb -period 40.0 $refb

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# done crosses into ck2 through a two-stage synchroniser, bounded to one ck2 period
set_max_delay 1.0 -ignore_clock_latency -from [get_clocks refb] -to [get_clocks ck2]
set_false_path -hold -from [get_clocks refb] -to [get_clocks ck2]

# en is the asynchronous reset of both synchronisers
set_false_path -from $en

# the divide word is static while the loop runs
set_false_path -from $word

set_load 0.01 [list $fb $preset]
set_output_delay 0.0 -clock ck2 $fb
set_output_delay 0.0 -clock refb $preset
