# DFFHQNx1 and a second cell that the kit does not have.
name = "unknown_cell"
cells = ["DFFHQNx1_ASAP7_75t_R", "NOSUCHx1_ASAP7_75t_R"]
lifetimes = ["10y"]

[stress]
temp = 125
vdd = 0.7

[workload]
clock_period_ns = 1.0
clock_duty = 0.3
data_toggle = 0.1
cycles = 8
seed = 1

[model]
nbti = "rd_h2"
pbti = "rd_h2"
pbti_fraction = 0.5
activation_energy_ev = 0.14
calibrated_in = "../../scenarios/calibration.toml"
