create_clock -name save -period 20 [get_ports save]
create_clock -name restore -period 20 [get_ports restore]
set_clock_transition 0.15 [get_clocks {save restore}]
