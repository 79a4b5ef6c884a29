class = "core"
ports = [
  { name = "Q", direction = "output", function = "IQ" },
  { name = "Q_N", direction = "output", function = "IQN" },
  { name = "CLK", direction = "input" },
  { name = "D", direction = "input" },
  { name = "RESET_B", direction = "input" },
  { name = "VDD", direction = "inout", use = "power" },
  { name = "VSS", direction = "inout", use = "ground" },
]

settle_ns_per_pf = 15.0

[ff]
state = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"

# The same indices as STA_X_X_DFR_X1, so both cells run on one bench
[index]
slew_ns = [0.01, 0.03, 0.08, 0.18, 0.4, 0.8, 1.5]
load_pf = [0.0005, 0.004, 0.012, 0.03, 0.07, 0.15, 0.3]
async_slew_ns = [0.01, 0.18, 1.5]
async_load_pf = [0.0005, 0.03, 0.3]
constraint_slew_ns = [0.01, 0.18, 1.5]
