kind = "models"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "pm_track"
figure = "stability.pm_track_deg"
min = 55

[[spec]]
name = "pm_amp"
figure = "stability.pm_amp_deg"
min = 55

[[spec]]
name = "settling"
figure = "settling.error_mv"
max = 0.5

[[spec]]
name = "noise"
figure = "noise.noise_uv"
max = 200
stretch = true
