# DFFHQNx1 under the cut workload of flop.toml, with both polarities under the jedec law.
name = "jedec"
cells = ["DFFHQNx1_ASAP7_75t_R"]
lifetimes = ["10y"]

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

[model]
nbti = "jedec"
pbti = "jedec"
pbti_fraction = 0.5
activation_energy_ev = 0.14

[model.jedec]
# About 0.2 for all four processes of the NBTI extrapolation paper, Section III-B.
time_exponent = 0.2
# The paper gives m only in the inset of its Fig. 9, which our text copy lacks, so 2 is a value of our own.
voltage_exponent = 2

# Printed by 'toage calibrate' on a copy of scenarios/sample.toml with the [model.jedec] table above added.
[model.prefactor]
jedec = 3.392687e-01

[model.calibration]
run = "commit 92d7b81-dirty, 2026-12-20"
device = "DFFHQNx3_ASAP7_75t_R:M14"
stress_fraction = 0.700513
overdrive_V = 0.432335
target_mV = 50
lifetime = "10y"
