# Activity during a conversion. The comparator bit changes in about half the cycles, and the
# controls hold still. Registers and gates take theirs from propagation, and the clock toggles
# twice a period.
set_power_activity -input -activity 0
set_power_activity -input_ports [get_ports bs] -activity 0.5
