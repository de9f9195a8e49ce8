current_design lna_sequencer

# 250 MHz on the port
# Created on CLK itself rather than on the gate's output, because a clock
# created at the gate would leave the net from the port to the gate free
# for the flow to buffer.
create_clock -name clk -period 4.0 [get_ports clk]

set inputs [get_ports {en rst_n count[*]}]
set_input_delay 0.8 -clock clk $inputs
set_output_delay 0.8 -clock clk [get_ports {on bypass ready}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# clock gate as CLK's only load
# Any buffer between the port and the gate would toggle at 250 MHz while the
# amplifier is off, and one kit buffer alone costs about 4 uA there.
set_dont_touch [get_cells clock_gate]
set_dont_touch [get_nets clk]

# EN and RST_N are asynchronous to CLK

# The timer infers a gating check on the gate's enable, which wants EN held
# until CLK falls 2 ns after the edge and shows negative hold slack for any
# input delay below that. EN may rise at any phase of CLK, and the synchroniser
# after the gate copes with a short first edge, so the check is false.
set_false_path -from [get_ports en] -to [get_cells clock_gate]

# The clears are released by EN and RST_N at any phase of CLK. An edge that
# falls inside the recovery or removal window can only upset the first
# synchroniser stage, because every other flop still holds its cleared value.
set_false_path -from [get_ports {en rst_n}] -to [all_registers -async_pins]

# on and bypass follow EN and RST_N through gates alone, and the level
# shifters behind them sample nothing.
set_false_path -from [get_ports {en rst_n}] -to [get_ports {on bypass}]
