# Constraints of the sinc3 decimator (rtl/sinc3.sv), in ns (the ihp-sg13g2 Liberty's unit).
current_design sinc3

# CLK: the modulator's master clock, 512 kHz, 50 % duty. Every register of sinc3 is clocked on its
# falling edge.
create_clock -name clk -period 1953.125 [get_ports CLK]
# Uncertainty: 1 ns against setup (jitter of the bench's clock source and margin), 0.1 ns against
# hold (launch and capture are the same edge of one clean tree).
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# BS changes within 40 ns after CLK rises (the architecture's pin table) and is read on the fall.
set_input_delay -clock clk -max 40.0 [get_ports BS]
set_input_delay -clock clk -min 0.0  [get_ports BS]

# RSTN and TM are asynchronous to CLK here: RSTN clears every register at once and its release
# reaches the data path only through a two-stage synchroniser (the registers it releases hold
# zero until then); TM goes through a two-stage synchroniser before its change detector.
set_false_path -from [get_ports {RSTN TM}]

# word, valid and strobe change after CLK falls; a reader clocked on CLK's next rise gets them with
# 20 % of the period to spare.
set_output_delay -clock clk 390.0 [get_ports {word[*] valid strobe}]
set_load 0.01 [all_outputs]
