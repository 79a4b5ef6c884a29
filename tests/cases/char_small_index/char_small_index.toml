[pin.A]
direction = "input"

[pin.Y]
direction = "output"
function = "!A"

[[arc]]
related = "A"
pin = "Y"
sense = "negative_unate"

[index]
slew_ns = [0.01, 0.08, 0.4]
load_pf = [0.000001, 0.012, 0.07]
