# Rows for tests/test_crossings.py
[[spec]]
name   = "ota_gm"
figure = "ota_gm.gm_ota_us"
unit   = "uS"
min    = 500
max    = 1000

[[spec]]
name   = "conversion_gain"
figure = "gain.gain_db"
unit   = "dB"
min    = 6

[[spec]]
name      = "gain_spread"
figure    = "gain.gain_db"
statistic = "sigma"
samples   = 20
max       = 0.1
