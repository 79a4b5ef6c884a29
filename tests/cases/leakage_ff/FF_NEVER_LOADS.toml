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
next_state = "IQ"
clear = "!RN"

[index]
slew_ns = [0.01, 0.03, 0.08, 0.18, 0.4, 0.8, 1.5]
load_pf = [0.0005, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3]
async_slew_ns = [0.01, 0.18, 1.5]
async_load_pf = [0.0005, 0.03, 0.3]
constraint_slew_ns = [0.01, 0.18, 1.5]
