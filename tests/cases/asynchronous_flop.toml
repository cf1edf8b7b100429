# DFFASRHQNx1 with SETN and RESETN held inactive, D toggling with probability 0.5, cut to one settling cycle and
# eight drawn cycles, so the counted window holds 16 cycles with the complement. The prefactors are those
# calibrated on the sample scenario.
name = "asynchronous_flop"
cells = ["DFFASRHQNx1_ASAP7_75t_R"]
processes = ["tt"]
lifetimes = ["10y"]

[stress]
temp = 125
vdd = 0.7
settling_cycles = 1

[workload]
clock_period_ns = 1.0
clock_duty = 0.5
data_toggle = 0.5
cycles = 8
seed = 1

[workload.inputs]
SETN = {pulse = 0}
RESETN = {pulse = 0}

[model]
nbti = "rd_h2"
pbti = "rd_h2"
pbti_fraction = 1.0
activation_energy_ev = 0.14
calibrated_in = "../../scenarios/calibration.toml"
