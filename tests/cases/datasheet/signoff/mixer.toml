# mixer case: the core extracted in every bench
include = "signoff/mixer.limits.toml"

[library]
cells = ["core", "buffer"]
schematic = "circuits/{cell}.sp"

[[cell]]
name = "core"
layout = "build/gds/{cell}.gds"
parasitics = "c"
