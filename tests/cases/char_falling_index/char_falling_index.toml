class = "core"
ports = [
  { name = "A", direction = "input" },
  { name = "Y", direction = "output", function = "!A" },
  { name = "VDD", direction = "inout", use = "power" },
  { name = "VSS", direction = "inout", use = "ground" },
]

[[arc]]
related = "A"
pin = "Y"
sense = "negative_unate"

[index]
slew_ns = [0.01, 0.4, 0.08]
load_pf = [0.0005, 0.012, 0.07]
