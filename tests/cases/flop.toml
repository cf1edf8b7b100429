# DFFHQNx1 at clock duty 0.3 and data toggle 0.1, cut to one settling cycle and eight drawn cycles, so the counted window
# holds 16 cycles with the complement.
name = "flop"
cells = ["DFFHQNx1_ASAP7_75t_R"]

[stress]
temp = 125
vdd = 0.7
settling_cycles = 1

[workload]
clock_period_ns = 1.0
clock_duty = 0.3
data_toggle = 0.1
cycles = 8
seed = 1
