# a configuration with no cell list
[library]
layout = "build/ihp-sg13g2/gds/{cell}.gds"
