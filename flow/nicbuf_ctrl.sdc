current_design nicbuf_ctrl

# the pins come from control-bus registers clocked by the transceiver's 26 MHz reference,
# so the decoder gets one period of that clock
create_clock -name control_bus -period 38.4 -waveform {0 19.2}

# bus registers and routing across the die
set_input_delay -max 10 -clock control_bus [all_inputs]
set_input_delay -min 0 -clock control_bus [all_inputs]
set_input_transition 0.5 [all_inputs]

# routing to the switch arrays
set_output_delay -max 10 -clock control_bus [all_outputs]
set_output_delay -min 0 -clock control_bus [all_outputs]

# loads from the gate drivers' input charge over a full swing, 6.3 fF each at ff, 85 C, 1.32 V (a
# 1 um nmos and a 2 um pmos at 0.13 um), plus 20 fF of routing and 100 fF on lob. each trim output
# feeds one driver for each pair of banks, and lob feeds a third for the range network and the small
# lo and lob gates of ota2 and dcoc (4.7 fF)
set_load 0.020 [get_ports bias_en]
set_load 0.039 [get_ports bias_enb]
set_load 0.039 [get_ports lo]
set_load 0.124 [get_ports lob]
set_load 0.033 [get_ports {tb[3]}]
set_load 0.033 [get_ports {tb[2]}]
set_load 0.033 [get_ports {tb[1]}]
set_load 0.033 [get_ports {tb[0]}]
set_load 0.033 [get_ports {ltb[3]}]
set_load 0.033 [get_ports {ltb[2]}]
set_load 0.033 [get_ports {ltb[1]}]
set_load 0.033 [get_ports {ltb[0]}]
