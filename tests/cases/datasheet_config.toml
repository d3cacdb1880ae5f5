[[spec]]
name = "conversion_typ"
figure = "conversion.error_lsb"
max = 4
unit = "LSB"
about = "Code error of one conversion"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 0.4
unit = "mW"
about = "Power of one conversion"
