create_clock -name clock -period 10 [get_ports clock]
set_input_delay 2 -clock clock [get_ports {serial_a serial_b serial_c}]
set_output_delay 2 -clock clock [get_ports serial_out]
set_load 0.01 [get_ports serial_out]
