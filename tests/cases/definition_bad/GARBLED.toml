class = "core"
ports = [
  { name = "A", direction = "input" 
