# The RTL places these kit cells by name, so the resizer must neither remove nor resize them.
set_dont_touch [get_cells {clock_gate bias_buffer clear_gate}]
