class = "core"
ports = [
  { name = "D", direction = "input" },
  { name = "CLK", direction = "input" },
  { name = "RN", direction = "input" },
  { name = "Q", direction = "output", function = "IQ" },
  { name = "QN", direction = "output", function = "IQN" },
  { name = "VDD", direction = "inout", use = "power" },
  { name = "VSS", direction = "inout", use = "ground" },
]

[ff]
state = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "D"
clear = "!RN"

[index]
slew_ns = [0.01, 0.08, 0.4]
load_pf = [0.0005, 0.012, 0.07]
async_slew_ns = [0.01, 0.08, 0.4]
async_load_pf = [0.0005, 0.012, 0.07]
constraint_slew_ns = [0.01, 0.4]
