# tx_digital constraints (asap7: ps and fF)
current_design tx_digital

# clocks from clkdiv
# every wclk edge is a sclk rising edge (wclk rises 0.8-1.2 ps before sclk at clkdiv's pins)
create_clock -name sclk -period 625 -waveform {0 312.5} [get_ports sclk]
create_clock -name wclk -period 1250 -waveform {0 625} [get_ports wclk]
# 10-90 % of clkdiv's worst 20-80 % edge, 26.6 ps at ss_hot
set_input_transition 36 [get_ports {sclk wclk}]

# uncertainty: quarter-phase jitter and skew
# setup: 7 ps of the quarter phases' 0.5 ps rms random jitter at 1e-12, 2 ps sclk to wclk skew, 1 ps spare
set_clock_uncertainty -setup 10 [all_clocks]
# hold: one edge, so no jitter; 2 ps skew at clkdiv's pins, 3 ps for the two wires to the logic
set_clock_uncertainty -hold 5 [all_clocks]

# 5 % derate, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# word-clock inputs
set word_in [get_ports {din[*] reg_we reg_addr[*] reg_wdata[*]}]
# a third of the word for the soc's clock-to-q and route
set_input_delay -clock wclk -max 400 $word_in
# the soc launches them from wclk flops: the kit's fastest clock-to-q, DFFHQNx1 SLVT FF 22.3 ps
set_input_delay -clock wclk -min 22 $word_in
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $word_in

# asynchronous inputs
# rst_n clears the reset synchroniser; cmp_out, vs_rdy, vr_rdy enter two-flop synchronisers
set async_in [get_ports {rst_n cmp_out vs_rdy vr_rdy}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $async_in
set_input_delay -clock wclk 0 $async_in
# bound of one word, no hold: the synchronisers take any arrival
set_max_delay 1250 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# serialiser outputs to mux84
# mux84's window at its pins: set-up 34.9 ps (ss_hot), hold -10.2 ps (ff_cold); mux84_window, doc/datasheet.md
set ser_out [get_ports {d_m[*] d_l[*]}]
set_output_delay -clock sclk -max 35 $ser_out
# hold taken as 0, not -10.2: data may change from the launching edge on
set_output_delay -clock sclk -min 0 $ser_out

# static and comparator outputs
# codes, enables and status to the analog blocks and the soc: a third of the word for their route
# reg_addr to reg_rdata is combinational: a third of the word is left for the read
set word_out [get_ports {reg_rdata[*] swing[*] deemph[*] idle trim_up[*] trim_dn[*] swing_fine[*] en_sreg en_rreg en_trim cmp_clk cmp_swap cmp_sel[*] dac[*] trained trim_oor swing_lim reg_timeout}]
set_output_delay -clock wclk -max 400 $word_out
set_output_delay -clock wclk -min 0 $word_out

# output load
# mux84's d pin (0.12 fF) and a short route, 1 fF, doubled for layout not drawn
set_load 2 [all_outputs]
