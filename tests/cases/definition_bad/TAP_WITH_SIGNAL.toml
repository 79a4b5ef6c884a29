class = "tap"
ports = [
  { name = "A", direction = "input" },
  { name = "VDD", direction = "inout", use = "power" },
  { name = "VSS", direction = "inout", use = "ground" },
]
