# ---------------------------------------------------------------------------
# short_rows_sg13g2.toml : short rows of an unsettled SG13G2 sizing
# ---------------------------------------------------------------------------
# The gain, open-loop and PSRR figures are those that signoff/pending quotes
# for talus-gate size --kit sg13g2. The two swing figures stand for its "no
# swing in the gain window at tt bias 0.8" and are not measured.

cause = "no settled design after 6 iterations, the last change not simulated"

[[short]]
name   = "gain_db"
min    = 19.5
max    = 20.5
unit   = "dB"
margin = 0.15
value  = 19.16
run    = "ff_hot"

[[short]]
name   = "open_loop_db"
min    = 45.0
unit   = "dB"
margin = 3.0
value  = 34.9
run    = "ff_hot"

[[short]]
name   = "psrr_10k_db"
min    = 30.0
unit   = "dB"
margin = 10.0
value  = 39.7
run    = "ss_cold bias 1.2"

[[short]]
name   = "swing_up_mv"
min    = 100.0
unit   = "mV"
margin = 20.0
value  = 0.0
run    = "tt bias 0.8"

[[short]]
name   = "swing_down_mv"
min    = 100.0
unit   = "mV"
margin = 20.0
value  = 0.0
run    = "tt bias 0.8"
