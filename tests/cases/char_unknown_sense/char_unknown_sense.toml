[pin.A]
direction = "input"

[pin.Y]
direction = "output"
function = "!A"

[[arc]]
related = "A"
pin = "Y"
sense = "inverting"

[index]
slew_ns = [0.01, 0.08, 0.4]
load_pf = [0.0005, 0.012, 0.07]
