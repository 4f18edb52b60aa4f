# ---------------------------------------------------------------------------
# start_sizes.toml  package of the start sizes, for hand values
# ---------------------------------------------------------------------------

[pads]
side         = 80.0         # um, square
capacitance  = 31.0e-15     # F to the substrate, hand estimate in the sizing report

[package]
henry_per_mm  = 1.0e-9
ohm_per_mm    = 0.2
coupling      = 0.3
coupled_pitch = 150.0       # um, wires on pads this close couple
tolerance_mm  = 0.1
shortest_mm   = 0.4
paddle_henry  = [0.02e-9, 0.05e-9]
choke_henry   = 3.9e-9      # board inductor in series with the RFOUT bond
choke_q       = 40.0
q_frequency   = 2.4e9

[[package.bond]]
pad   = "SRC1"
net   = "SRC"
to    = "paddle"
group = "src"
x     = 150.0
y     = 0.0
mm    = 0.6

[[package.bond]]
pad   = "SRC2"
net   = "SRC"
to    = "paddle"
group = "src"
x     = 250.0
y     = 0.0
mm    = 0.6

[[package.bond]]
pad   = "SRC3"
net   = "SRC"
to    = "paddle"
group = "src"
x     = 350.0
y     = 0.0
mm    = 0.6

[[package.bond]]
pad   = "SRC4"
net   = "SRC"
to    = "paddle"
group = "src"
x     = 450.0
y     = 0.0
mm    = 0.6

[[package.bond]]
pad   = "RFOUT"
net   = "RFOUT"
to    = "board"
group = "rfout"
x     = 600.0
y     = 300.0
mm    = 0.6

[[package.bond]]
pad   = "VSS1"
net   = "VSS"
to    = "paddle"
group = "vss_west"
x     = 0.0
y     = 200.0
mm    = 0.6

[[package.bond]]
pad   = "VSS2"
net   = "VSS"
to    = "paddle"
group = "vss_west"
x     = 0.0
y     = 300.0
mm    = 0.6

[[package.bond]]
pad   = "VSS3"
net   = "VSS"
to    = "paddle"
group = "vss_north"
x     = 300.0
y     = 500.0
mm    = 0.6

[[package.bond]]
pad   = "VSS4"
net   = "VSS"
to    = "paddle"
group = "vss_north"
x     = 400.0
y     = 500.0
mm    = 0.6
