# ---------------------------------------------------------------------------
# pad_fail.toml  row s21 just above the pad's -5.904 dB
# ---------------------------------------------------------------------------

[[spec]]
name   = "s21"
figure = "sparam.s21_db"
min    = -5.90
