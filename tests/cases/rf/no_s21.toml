# ---------------------------------------------------------------------------
# no_s21.toml  limits file without row s21
# ---------------------------------------------------------------------------

[[spec]]
name   = "s11"
figure = "sparam.s11_db"
max    = -10
