class = "core"
ports = [
  { name = "A", direction = "input" },
  { name = "A", direction = "output", function = "!A" },
  { name = "VDD", direction = "inout", use = "power" },
  { name = "VSS", direction = "inout", use = "ground" },
]
