kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "sfdr"
figure = "sfdr.sfdr_db"
min = 60
unit = "dB"
about = "SFDR, extracted core"

[[spec]]
name = "sfdr_stretch"
figure = "sfdr.sfdr_db"
min = 70
unit = "dB"
stretch = true
about = "Stretch: SFDR"
