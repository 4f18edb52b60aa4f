# ---------------------------------------------------------------------------
# not_toml.toml  driver sizes as a SPICE fragment, not TOML
# ---------------------------------------------------------------------------

.param width=2.0 length=0.13 fingers=320
XM12 RFOUT G1 VCG SRC VSS driver_stack
