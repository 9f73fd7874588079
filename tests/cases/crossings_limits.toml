kind = "models"

[[spec]]
name   = "band_low"
figure = "qvco.band_low_ghz"
max    = 6.272

[[spec]]
name   = "band_high"
figure = "qvco.band_high_ghz"
min    = 6.528
