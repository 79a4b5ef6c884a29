class = "core"
ports = [
  { name = "A", direction = "input", function = "Y" },
  { name = "Y", direction = "output", function = "!A" },
  { name = "VDD", direction = "inout", use = "power" },
  { name = "VSS", direction = "inout", use = "ground" },
]
