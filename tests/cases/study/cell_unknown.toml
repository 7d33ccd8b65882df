# the project study with a driver that is not in the cell table

[domain]
layer = "M7"
lengths_um = [100, 200, 300, 400]
widths_um = [0.032, 0.16]
drivers = [
    "DFFHQNx1_ASAP7_75t_R",
    "DFFHQNx3_ASAP7_75t_R",
    "DHLx2_ASAP7_75t_R",
    "SDFHx1_ASAP7_75t_R",
    "ICGx1_ASAP7_75t_R",
    "ICGx3_ASAP7_75t_R",
    "NOCELL",
]
receivers = ["INVx2_ASAP7_75t_R"]
aggressor_drivers = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
receiver_loads = [1, 4, 32]
aggressors = 8
miller = 2.0
skew_ps = [-4000, 2000]

# the narrow-wire case keeps the centre pitch of this wide baseline
[domain.baseline]
width_um = 0.16

[held_out]
lengths_um = [250, 500]
receiver_loads = [2, 16]
