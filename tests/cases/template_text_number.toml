[site]
name = "JedomSite"
width = 0.48
height = 4.62

[rails]
layer = "Metal1"
width = 0.44

[metal1]
pitch = 0.42
first_track = 0.84
last_track = 3.78

[vertical]
pitch = 0.48
offset = 0.24

[nmos]
bottom = 0.48
top = "high"

[pmos]
bottom = 2.41
top = 4.11

[nwell]
bottom = 2.10
top = 5.01
side = 0.31

[psd]
bottom = 2.10
top = 4.41
side = 0.18

[tap]
cell = "PHY_X_X_TAP_X1"
sites = 2
tie_height = 0.30
pitch = 40.32
