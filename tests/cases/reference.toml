# The reference case of tests/test_shift_reference.py: DFFHQNx1 at clock duty 0.3 and data toggle 0.1, 64 counted
# cycles, with the prefactors calibrated on the sample scenario. Its PBTI fraction stays 0.5, so that PMOS and NMOS
# parameters differ and NBTI applied to an NMOS shows.
name = "reference"
cells = ["DFFHQNx1_ASAP7_75t_R"]
processes = ["tt"]
lifetimes = ["1y", "10y"]

[stress]
temp = 125
vdd = 0.7
load_ff = 2.88
max_step_ps = 10
settling_cycles = 8

[workload]
clock_period_ns = 1.0
clock_duty = 0.3
data_toggle = 0.1
cycles = 64
seed = 1

[model]
nbti = "rd_h2"
pbti = "rd_h2"
pbti_fraction = 0.5
activation_energy_ev = 0.14
calibrated_in = "../../scenarios/calibration.toml"
