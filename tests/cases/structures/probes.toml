include = "signoff/structures.limits.toml"

[library]
cells = ["probe_one", "probe_two", "probe_tight_two", "probe_tight_one", "probe_back"]
layout = "build/route_probes/{cell}.gds"
schematic = "build/route_probes/{cell}.spice"
