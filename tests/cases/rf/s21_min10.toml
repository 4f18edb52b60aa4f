# ---------------------------------------------------------------------------
# s21_min10.toml  row s21 with a min of 10 dB
# ---------------------------------------------------------------------------

[[spec]]
name   = "s21"
figure = "sparam.s21_db"
min    = 10
