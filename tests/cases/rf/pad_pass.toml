# ---------------------------------------------------------------------------
# pad_pass.toml  row s21 just below the pad's -5.904 dB
# ---------------------------------------------------------------------------

[[spec]]
name   = "s21"
figure = "sparam.s21_db"
min    = -5.91
