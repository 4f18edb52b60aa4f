# ---------------------------------------------------------------------------
# s21_no_min.toml  row s21 without its bound
# ---------------------------------------------------------------------------

[[spec]]
name   = "s21"
figure = "sparam.s21_db"
unit   = "dB"

[[spec]]
name   = "s11"
figure = "sparam.s11_db"
max    = -10
