class = "core"
ports = [
  { name = "A", direction = "input" },
  { name = "B", direction = "input" },
  { name = "Y", direction = "output", function = "!(A&B)" },
  { name = "VDD", direction = "inout", use = "power" },
  { name = "VSS", direction = "inout", use = "ground" },
]

[[arc]]
related = "A"
pin = "Y"
sense = "negative_unate"

[[arc]]
related = "B"
pin = "Y"
sense = "negative_unate"

[index]
slew_ns = [0.01, 0.08, 0.4]
load_pf = [0.0005, 0.012, 0.07]
