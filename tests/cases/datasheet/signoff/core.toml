# core case: kind analog, layout for the whole library
include = "signoff/core.limits.toml"

[library]
cells = ["core"]
layout = "build/gds/{cell}.gds"
schematic = "circuits/{cell}.sp"
