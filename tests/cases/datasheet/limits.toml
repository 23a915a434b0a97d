# Limits for the datasheet table test
[[spec]]
name = "jitter_transfer"
figure = "jitter.out_pp_ps"
max = 3.2
unit = "ps pk-pk"

[[spec]]
name = "static_error"
figure = "chain.static_error_ps"
min = -4
max = 4
unit = "ps"

[[spec]]
name = "window_margin"
figure = "window.margin_pct"
min = 10
unit = "% of D"

[[spec]]
name = "window_margin_wire2x"
figure = "window.margin_pct"
min = 10
unit = "% of D"
stretch = true
at = { wire_scale = 2 }

[[spec]]
name = "random_jitter"
figure = "noise.rj_rms_ps"
max = 1.5
unit = "ps rms"
stretch = true

[[spec]]
name = "relock"
figure = "model.relock_cycles"
max = 200
unit = "logic cycles"
stretch = true
