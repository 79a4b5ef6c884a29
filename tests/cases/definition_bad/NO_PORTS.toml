class = "core"
ports = []
