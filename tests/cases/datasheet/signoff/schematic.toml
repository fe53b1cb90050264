# schematic case: the same rows with no layout
include = "signoff/mixer.limits.toml"

[library]
cells = ["core", "buffer"]
schematic = "circuits/{cell}.sp"
