# ----------------------------------------------------------------------
# site_probe.toml -- signoff configuration for the template probes
# ----------------------------------------------------------------------
# Used by `make site-probe` only; CI does not run it. Corners copy the
# locked specification's, which this file may not include (its cell
# list names the library's cells).

kind = "cells"
kit  = "ihp-sg13g2"

[[corner]]
name    = "typ_3p3V_25C"
process = "tt"
vdd     = 3.3
temp    = 25

[[corner]]
name    = "slow_3p0V_125C"
process = "ss"
vdd     = 3.0
temp    = 125
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[library]
cells  = ["site_probe_2", "site_probe_3", "site_probe_4", "inv_hv_no_digibnd"]
layout = "build/site_probe/{cell}.gds"
lef    = ["build/site_probe/{cell}.lef", "lef/fulldiff_hv_site.lef"]
